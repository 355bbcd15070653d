"""Exactly parallel MOS devices of a SPICE netlist merged into one device each, as the kit's LVS does."""
import decimal
import fractions
import re
import sys

from hoybq import cli, design

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ng", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.I)
# engineering suffixes for the sums, milli left out because a reader may take m for mega
WRITTEN = ((9, "g"), (6, "meg"), (3, "k"), (0, ""), (-6, "u"), (-9, "n"), (-12, "p"), (-15, "f"))


class MergeError(Exception):
    pass


class Device:
    def __init__(self, tokens, params):
        self.name = tokens[0]
        self.nodes = tokens[1:5]
        self.model = tokens[5]
        self.params = params

    def key(self, scope):
        drain, gate, source, bulk = (node.lower() for node in self.nodes)
        finger = self.params["w"][1] / self.fingers()
        return scope, self.model.lower(), gate, bulk, tuple(sorted((drain, source))), self.params["l"][1], finger

    def fingers(self):
        return self.params["ng"][1] if "ng" in self.params else 1


def value(text):
    """A SPICE number as an exact fraction, or None where it is not one."""
    match = VALUE.fullmatch(text)
    if not match:
        return None
    mantissa = fractions.Fraction(decimal.Decimal(match.group(1)))
    suffix = (match.group(2) or "").lower()
    return mantissa * fractions.Fraction(10) ** SUFFIXES.get(suffix, 0)


def written(number):
    """An exact value in engineering form, for example 240u or 45.6p."""
    if number == 0:
        return "0"
    for exponent, suffix in WRITTEN:
        if abs(number) >= fractions.Fraction(10) ** exponent or exponent == WRITTEN[-1][0]:
            break
    scaled = number / fractions.Fraction(10) ** exponent
    with decimal.localcontext() as context:
        context.prec = 40
        mantissa = decimal.Decimal(scaled.numerator) / decimal.Decimal(scaled.denominator)
    text = format(mantissa.normalize(), "f")
    return text + suffix


def joined(lines):
    return " ".join(line.strip().lstrip("+") for line in lines)


def cards(text):
    """(line number, physical lines) of every card, a '+' line joined to the card above it."""
    result = []
    code = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not (stripped.startswith("+") and result):
            result.append((number, [line]))
            if stripped and not stripped.startswith("*"):
                code = result[-1][1]
            continue
        # ngspice joins a '+' line across comments to the card above them, which we refuse on a device
        if result[-1][1] is not code and code is not None and device_model(joined(code)):
            raise MergeError(f"line {number}: continuation of a MOS device after a comment or blank line")
        result[-1][1].append(line)
    return result


def tokens_of(card_text):
    return re.sub(r"\s*=\s*", "=", card_text).split()


def device_model(card_text):
    """The MOS model of an X card, or None for every other card."""
    tokens = tokens_of(card_text)
    if not tokens or tokens[0][0] not in "Xx":
        return None
    named = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    if named < 2:
        return None
    model = tokens[named - 1].lower()
    return model if model in MODELS else None


def parse(number, lines):
    """A MOS device of one card, every parameter checked."""
    tokens = tokens_of(joined(lines))
    named = next((k for k, token in enumerate(tokens) if "=" in token), len(tokens))
    if named != 6:
        raise MergeError(f"line {number}: {tokens[0]} has {named - 2} nodes, a MOS device has 4")
    params = {}
    for token in tokens[named:]:
        name, _, text = token.partition("=")
        name = name.lower()
        if not name or "=" not in token:
            raise MergeError(f"line {number}: {tokens[0]}: cannot read parameter {token!r}")
        if name in params:
            raise MergeError(f"line {number}: {tokens[0]}: {name} given twice")
        number_value = value(text)
        if number_value is None:
            raise MergeError(f"line {number}: {tokens[0]}: {name}={text} is not a number")
        params[name] = (text, number_value)
    for name in ("w", "l"):
        if name not in params:
            raise MergeError(f"line {number}: {tokens[0]}: no {name}")
    if "m" in params:
        raise MergeError(f"line {number}: {tokens[0]}: m= is not used on a MOS device")
    if params["w"][1] <= 0 or params["l"][1] <= 0:
        raise MergeError(f"line {number}: {tokens[0]}: w and l must be positive")
    if "ng" in params:
        fingers = params["ng"][1]
        if fingers < 1 or fingers.denominator != 1:
            raise MergeError(f"line {number}: {tokens[0]}: ng must be a whole number of at least 1")
    return Device(tokens, params)


def scoped(text):
    """Every card with its subcircuit scope, and the MOS devices parsed."""
    stack = []
    result = []
    for number, lines in cards(text):
        card_text = joined(lines)
        words = card_text.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if len(words) < 2:
                raise MergeError(f"line {number}: .subckt without a name")
            stack.append(words[1].lower())
        elif keyword == ".ends":
            if not stack:
                raise MergeError(f"line {number}: .ends without .subckt")
            stack.pop()
        device = parse(number, lines) if device_model(card_text) else None
        result.append((tuple(stack), lines, device))
    if stack:
        raise MergeError(f".subckt {stack[-1]} has no .ends")
    return result


def oriented(device, first, name):
    """The parameter of a device that adds to the first one's, ad and as swapped on a device written
    with drain and source the other way round, so that each junction stays with its own node."""
    drain, source = (node.lower() for node in device.nodes[0:3:2])
    if drain == source or drain == first.nodes[0].lower():
        return name
    return SWAPPED.get(name, name)


def combined(group):
    """One card for a group of parallel devices."""
    first = group[0]
    names = ", ".join(device.name for device in group)
    for device in group[1:]:
        missing = (set(first.params) ^ set(device.params)) - {"ng"}
        if missing:
            raise MergeError(f"{names}: {sorted(missing)[0]} is given on some devices and not on others")
        for name, (text, number) in first.params.items():
            if name not in SUMMED and device.params[name][1] != number:
                raise MergeError(f"{names}: {name} differs ({text} on {first.name}, "
                                 f"{device.params[name][0]} on {device.name})")

    fingers = sum(device.fingers() for device in group)
    params = []
    for name, (text, _) in first.params.items():
        if name == "ng":
            text = str(fingers)
        elif name in SUMMED:
            text = written(sum(device.params[oriented(device, first, name)][1] for device in group))
        params.append(f"{name}={text}")
    if "ng" not in first.params:
        params.insert(list(first.params).index("l") + 1, f"ng={fingers}")
    return " ".join([first.name, *first.nodes, first.model, *params])


def merge(text):
    """The netlist with every group of exactly parallel MOS devices in one subcircuit merged.

    Drain current and junction capacitance come out exact. The kit's model adds one gate contact resistance
    (rgo) to a device whatever its ng, though, so a merged device has more gate resistance than its fingers had
    in parallel, and its off-state leakage differs by a few percent.
    """
    entries = scoped(text)
    groups = {}
    for scope, _, device in entries:
        if device:
            groups.setdefault(device.key(scope), []).append(device)

    out = []
    for scope, lines, device in entries:
        if device is None:
            out.extend(lines)
            continue
        group = groups[device.key(scope)]
        if len(group) == 1:
            out.extend(lines)
        elif device is group[0]:
            out.append(combined(group))
    return "\n".join(out) + "\n"


def count_devices(text):
    """MOS devices in a netlist, each parsed as merge would."""
    return sum(device is not None for _, _, device in scoped(text))


def main(argv=None):
    parser = cli.Parser(prog="hoybq.simulation.merge")
    parser.add_argument("netlist", help="SPICE netlist to read")
    parser.add_argument("out", help="merged netlist to write")
    try:
        args = parser.parse_args(argv)
        text = design.text(args.netlist)
        try:
            merged = merge(text)
        except MergeError as error:
            raise MergeError(f"{args.netlist}: {error}") from None
        if count_devices(text) == 0:
            raise MergeError(f"{args.netlist}: no MOS device ({', '.join(MODELS)}) to merge")
        with open(args.out, "w") as file:
            file.write(merged)
    except (cli.UsageError, MergeError, design.DesignError, OSError) as error:
        return cli.fail(parser.prog, error)
    print(f"devices_before = {count_devices(text)}")
    print(f"devices_after = {count_devices(merged)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
