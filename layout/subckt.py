# Transistors and resistors of one subcircuit of a rendered SPICE netlist

import dataclasses
import decimal
import pathlib
import re

from errors import LayoutError

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf]?)", re.IGNORECASE)
EXPONENTS = {"t": 12, "g": 9, "meg": 6, "k": 3, "": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
MOS_PARAMETERS = ("w", "l", "ng")
RESISTOR_PARAMETERS = ("w", "l", "b")
RESISTOR = "resistor"


@dataclasses.dataclass
class Transistor:
    name: str
    kind: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float
    fingers: int
    line: int


@dataclasses.dataclass
class Resistor:
    name: str
    model: str
    plus: str
    minus: str
    substrate: str
    width: float
    length: float
    bends: int
    line: int

    @property
    def kind(self):
        return RESISTOR


@dataclasses.dataclass
class Circuit:
    path: str
    name: str
    ports: list
    transistors: dict
    resistors: dict = dataclasses.field(default_factory=dict)

    def device(self, name):
        return self.transistors.get(name) or self.resistors.get(name)


def microns(text):
    """A SPICE number ('40u', '0.5e-6') in um. Decimal arithmetic keeps '40u' exactly 40.0."""
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ValueError(text)
    exponent = EXPONENTS[match.group(2).lower()] + 6
    return float(decimal.Decimal(match.group(1)).scaleb(exponent))


def logical_lines(text):
    """(line number, text) with '+' continuations joined onto the line they continue."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:])
        else:
            found.append((number, line))
    return found


def read(path, cell, models):
    """The devices of .subckt cell. models maps each model name that may appear to its type
    (nmos, pmos or resistor)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise LayoutError(f"{path}: unreadable netlist ({type(error).__name__})") from None

    circuit, finished = None, False
    for number, line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if circuit is None or finished:
            if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
                if circuit is not None:
                    raise LayoutError(f"{path} line {number}: a second .subckt {cell}")
                circuit, finished = Circuit(str(path), cell, subckt_ports(path, number, words), {}), False
            continue
        where = f"{path} line {number}"
        if keyword.startswith("*"):
            continue
        if keyword == ".ends":
            finished = True
        elif keyword.startswith("x"):
            device = parse_instance(where, number, words, models)
            if device.name.lower() in (name.lower() for name in [*circuit.transistors, *circuit.resistors]):
                raise LayoutError(f"{where}: X{device.name} appears twice in .subckt {cell}")
            table = circuit.resistors if isinstance(device, Resistor) else circuit.transistors
            table[device.name] = device
        else:
            raise LayoutError(f"{where}: cannot read {line.strip()!r} inside .subckt {cell}")

    if circuit is None:
        raise LayoutError(f"{path}: holds no .subckt {cell}")
    if not finished:
        raise LayoutError(f"{path}: .subckt {cell} has no .ends")
    if not circuit.transistors:
        raise LayoutError(f"{path}: .subckt {cell} holds no transistor")
    return circuit


def subckt_ports(path, number, words):
    ports = words[2:]
    if not ports or any("=" in port for port in ports):
        raise LayoutError(f"{path} line {number}: .subckt {words[1]} must list its ports and no parameters")
    if len(set(ports)) != len(ports):
        raise LayoutError(f"{path} line {number}: .subckt {words[1]} lists a port twice")
    return ports


def parse_instance(where, number, words, models):
    name = words[0][1:]
    if not name:
        raise LayoutError(f"{where}: an instance without a name")
    label = f"{where}: X{name}"
    positional = [word for word in words[1:] if "=" not in word]
    assignments = [word for word in words[1:] if "=" in word]
    if words[1:] != positional + assignments or not positional:
        raise LayoutError(f"{label}: the nodes and model must come before every parameter")
    *nodes, model = positional
    if model not in models:
        raise LayoutError(f"{label}: model {model} is none of {', '.join(sorted(models))}")
    kind = models[model]
    resistor = kind == RESISTOR
    if resistor and len(nodes) != 3:
        raise LayoutError(f"{label}: {len(nodes)} nodes where an {model} has two ends and the substrate")
    if not resistor and len(nodes) != 4:
        raise LayoutError(f"{label}: {len(nodes)} nodes where a MOS has drain, gate, source and body")

    names = RESISTOR_PARAMETERS if resistor else MOS_PARAMETERS
    values = {}
    for assignment in assignments:
        key, _, value = assignment.partition("=")
        key = key.lower()
        if key not in names:
            raise LayoutError(f"{label}: unknown parameter {assignment}, only {', '.join(names)} are drawn")
        if key in values:
            raise LayoutError(f"{label}: {key} is given twice")
        values[key] = value
    if missing := [key for key in names if key not in values]:
        raise LayoutError(f"{label}: no {', '.join(missing)}")

    sizes = {}
    for key in ("w", "l"):
        try:
            sizes[key] = microns(values[key])
        except ValueError:
            raise LayoutError(f"{label}: {key}={values[key]} is not a number") from None
        if not sizes[key] > 0:
            raise LayoutError(f"{label}: {key}={values[key]} is not positive")

    if resistor:
        if not re.fullmatch(r"\d+", values["b"]):
            raise LayoutError(f"{label}: b={values['b']} is not a whole number of bends")
        plus, minus, substrate = nodes
        return Resistor(name, model, plus, minus, substrate, sizes["w"], sizes["l"], int(values["b"]), number)

    if not re.fullmatch(r"\d+", values["ng"]) or int(values["ng"]) < 1:
        raise LayoutError(f"{label}: ng={values['ng']} is not a whole number of fingers")

    drain, gate, source, body = nodes
    return Transistor(name, kind, model, drain, gate, source, body,
                      sizes["w"], sizes["l"], int(values["ng"]), number)
