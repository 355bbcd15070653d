import argparse
import math
import sys


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    """argparse that raises instead of printing its usage, so every entry point fails in one line."""

    def error(self, message):
        raise UsageError(f"{self.prog}: {message}")


def finite(text):
    """The type of every float option. nan and inf are refused here, at the option, because a comparison with
    nan is never true and would slip past every later check."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a number, not {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"must be a finite number, not {text!r}")
    return value


def fail(prog, error, status=1):
    text = " ".join(str(error).split("\n")[0].split())
    print(text if text.startswith(f"{prog}:") else f"{prog}: {text}", file=sys.stderr)
    return status


def figure(name, value, form, *limits):
    """A printed design figure with each of its targets or limits, (text, met), beside it."""
    said = "; ".join(f"{text}: {'met' if met else 'missed'}" for text, met in limits)
    return f"{name} = {value:{form}}  ({said})"


def library(prog):
    """The entry of a module that has no command line of its own."""
    print(f"{prog}: a library module with no command line; bin/hoybq runs the design flow", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(library("hoybq.cli"))
