"""hoybq COMMAND ...: the design flow's steps by name."""
import sys

from hoybq import allocate, check, optimise

COMMANDS = {"optimise": optimise.main, "check": check.main, "allocate": allocate.main}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        print(f"hoybq: give a command, one of {', '.join(COMMANDS)}", file=sys.stderr)
        return 1
    return COMMANDS[argv[0]](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
