import argparse
import sys


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """argparse that raises instead of printing its usage, so every entry point fails in one line."""

    def error(self, message):
        raise UsageError(f"{self.prog}: {message}")


def fail(prog, error, status=1):
    text = " ".join(str(error).split("\n")[0].split())
    print(text if text.startswith(f"{prog}:") else f"{prog}: {text}", file=sys.stderr)
    return status
