# One-line reports of bad inputs for the layout entry scripts

import contextlib
import sys


class LayoutError(Exception):
    pass


@contextlib.contextmanager
def reported():
    """Turn a LayoutError into one line on stderr and exit status 1."""
    try:
        yield
    except LayoutError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
