"""hoybq COMMAND ...: the design flow's steps by name."""
import sys

from hoybq.flow import allocate, check, optimise

COMMANDS = {
    "optimise": (optimise.main, "coefficients of the four sections from the specification (step 1)"),
    "check": (check.main, "the coefficients against the mask and the delays, through scipy.signal alone"),
    "allocate": (allocate.main, "capacitors, section order, damping types and OTA counts (steps 2 and 3)"),
}


def usage():
    lines = ["usage: hoybq COMMAND [ARGUMENTS]; COMMAND --help describes each", "commands:"]
    lines += [f"  {name:<9} {text}" for name, (_, text) in COMMANDS.items()]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(usage(), file=sys.stderr)
        return 2
    if argv[0] in ("-h", "--help", "help"):
        print(usage())
        return 0
    if argv[0] not in COMMANDS:
        print(f"hoybq: no command {argv[0]!r}, give one of {', '.join(COMMANDS)}", file=sys.stderr)
        return 1
    return COMMANDS[argv[0]][0](argv[1:])


if __name__ == "__main__":
    sys.exit(main())
