#!/usr/bin/env python3
import math
import re
import sys
import textwrap
from pathlib import Path

HERE = Path(__file__).resolve().parent

DIFFUSION = 0.34e-6

SYMBOLS = {
    "sg13_lv_nmos": "symbols/nmos.sym",
    "sg13_lv_pmos": "symbols/pmos.sym",
    "sg13_hv_nmos": "symbols/nmos_hv.sym",
    "sg13_hv_pmos": "symbols/pmos_hv.sym",
    "cap_cmim": "sg13g2_pr/cap_cmim.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "rsil": "sg13g2_pr/rsil.sym",
    "rhigh": "sg13g2_pr/rhigh.sym",
}
PIN_SYMBOL = "devices/iopin.sym"
LABEL_SYMBOL = "devices/lab_pin.sym"

# Per device letter: models, terminals, parameters with defaults (None if required)
KINDS = {
    "M": {
        "models": ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"),
        "nets": ("D", "G", "S", "B"),
        "params": {"w": None, "l": None, "ng": "1"},
    },
    "C": {
        "models": ("cap_cmim",),
        "nets": ("PLUS", "MINUS"),
        "params": {"w": None, "l": None, "m": "1"},
    },
    "R": {
        "models": ("rppd", "rsil", "rhigh"),
        "nets": ("P", "M", "BODY"),
        "params": {"w": None, "l": None, "b": "0", "m": "1"},
    },
}

# Pin offsets in the symbols, with the side the label text goes to
NMOS_PINS = {"D": (20, -30, "right"), "G": (-20, 0, "left"), "S": (20, 30, "left"), "B": (20, 0, "right")}
PMOS_PINS = {"D": (20, 30, "left"), "G": (-20, 0, "left"), "S": (20, -30, "right"), "B": (20, 0, "right")}
TWO_PINS = ((0, -30, "left"), (0, 30, "left"))

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
    "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", re.I)

# LAYOUT
# Sizes are in xschem units. Text widths are estimates per character.
GRID = 20
CHAR_LABEL = 7.0
CHAR_NOTE = 6.0
LINE_NOTE = 14
LINE_SECTION = 22
NOTE_WRAP = 48
COLUMN_ROWS_MIN = 6
ROW_PITCH_MIN = 120
RES_TEXT = 440  # the PDK resistor symbols print their value formula on one long line
PORT_PITCH = 40
TOP = 80


class CirError(Exception):
    pass


def parse_value(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def format_value(value):
    return f"{value:.6g}"


def junctions(width, fingers):
    # ng+1 strips of W/ng by DIFFUSION, floor((ng+1)/2) drain: ad = nd*Wf*L, pd = nd*2*(Wf+L), source alike
    finger_width = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers + 1 - drains
    return {
        "as": sources * finger_width * DIFFUSION,
        "ad": drains * finger_width * DIFFUSION,
        "ps": sources * 2 * (finger_width + DIFFUSION),
        "pd": drains * 2 * (finger_width + DIFFUSION),
    }


class Device:
    def __init__(self, name, nets, model, params, reason):
        self.name = name
        self.kind = name[0].upper()
        self.nets = nets
        self.model = model
        self.params = params
        self.reason = reason

    def values(self):
        """Every parameter the netlist line must carry, as numbers."""
        values = {key: parse_value(text) for key, text in self.params.items()}
        if self.kind == "M":
            values.update(junctions(values["w"], int(values["ng"])))
            values["m"] = 1.0
        return values

    def pins(self):
        """(net, dx, dy, label side) for every pin of the symbol."""
        if self.kind == "M":
            offsets = PMOS_PINS if self.model.endswith("pmos") else NMOS_PINS
            return [(net, *offsets[terminal]) for terminal, net in zip(KINDS["M"]["nets"], self.nets)]
        return [(net, *offset) for net, offset in zip(self.nets, TWO_PINS)]


class Cell:
    def __init__(self, name, ports, sections):
        self.name = name
        self.ports = ports
        self.sections = sections  # (label lines, devices)

    def devices(self):
        return [device for _, devices in self.sections for device in devices]


# PARSER

def logical_lines(path):
    """(line number, text, reason) with '+' lines joined. Comments have reason None."""
    current = None
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("+"):
            if current is None:
                raise CirError(f"line {number}: continuation without a line to continue")
            body, _, reason = line[1:].partition(";")
            current[1] += " " + body
            current[2] = " ".join(part for part in (current[2], reason.strip()) if part)
            continue
        if current is not None:
            yield tuple(current)
            current = None
        if line.startswith("*"):
            yield number, line, None
            continue
        body, _, reason = line.partition(";")
        current = [number, body, reason.strip()]
    if current is not None:
        yield tuple(current)


def parse_device(number, tokens, reason):
    name = tokens[0]
    where = f"line {number}: {name}"
    kind = KINDS.get(name[0].upper())
    if kind is None:
        raise CirError(f"{where}: only M, C and R devices are supported")

    positional = []
    params = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            key = key.lower()
            if key in params:
                raise CirError(f"{where}: {key} given twice")
            params[key] = value
        elif params:
            raise CirError(f"{where}: {token} follows the parameters")
        else:
            positional.append(token)
    if not positional:
        raise CirError(f"{where}: no model")
    model, nets = positional[-1], positional[:-1]

    if model not in kind["models"]:
        raise CirError(f"{where}: model {model} is not one of {', '.join(kind['models'])}")
    if len(nets) != len(kind["nets"]):
        raise CirError(f"{where}: needs nets {' '.join(kind['nets'])}")
    for key in params:
        if key not in kind["params"]:
            raise CirError(f"{where}: unknown parameter {key}")
    for key, default in kind["params"].items():
        if key not in params:
            if default is None:
                raise CirError(f"{where}: missing {key}=")
            params[key] = default
    for key, value in params.items():
        try:
            number_value = parse_value(value)
        except ValueError as error:
            raise CirError(f"{where}: {key}: {error}") from None
        if key in ("w", "l") and not 10e-9 <= number_value <= 1e-3:
            raise CirError(f"{where}: {key}={value} is outside 10n to 1m, check the suffix")
        if number_value <= 0 and key != "b":
            raise CirError(f"{where}: {key} must be positive")
    if "ng" in params and parse_value(params["ng"]) != int(parse_value(params["ng"])):
        raise CirError(f"{where}: ng must be an integer")
    if not reason:
        raise CirError(f"{where}: no reason after ';'")
    return Device(name, nets, model, params, reason)


def read_cell(path):
    name = None
    ports = []
    sections = []
    label = []
    devices = None
    names = set()
    ended = False
    for number, body, reason in logical_lines(path):
        if reason is None:
            if name is None or ended:
                continue
            if devices:
                label, devices = [], None
            text = body.lstrip("*").strip()
            if text:
                label.append(text)
            continue

        tokens = body.split()
        if not tokens:
            raise CirError(f"line {number}: reason without a device")
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise CirError(f"line {number}: only one .subckt per file")
            if len(tokens) < 2:
                raise CirError(f"line {number}: .subckt needs a name")
            name, ports = tokens[1], tokens[2:]
            if any("=" in port for port in ports):
                raise CirError(f"line {number}: .subckt parameters are not supported")
            if len(set(ports)) != len(ports):
                raise CirError(f"line {number}: a port is listed twice")
            continue
        if keyword == ".ends":
            ended = True
            continue
        if name is None or ended:
            raise CirError(f"line {number}: {tokens[0]} outside .subckt")
        if keyword.startswith("."):
            raise CirError(f"line {number}: {tokens[0]} is not supported")

        device = parse_device(number, tokens, reason)
        if device.name.lower() in names:
            raise CirError(f"line {number}: {device.name} is defined twice")
        names.add(device.name.lower())
        if devices is None:
            devices = []
            sections.append((label, devices))
        devices.append(device)

    if name is None:
        raise CirError("no .subckt line")
    if not ended:
        raise CirError("no .ends line")
    if name != path.stem:
        raise CirError(f".subckt {name} does not match the file name {path.name}")
    cell = Cell(name, ports, sections)
    used = {net for device in cell.devices() for net in device.nets}

    # ngspice folds case and xschem does not, so VSS and vss would merge only in simulation.
    spellings = {}
    for net in sorted(used | set(ports)):
        spellings.setdefault(net.lower(), []).append(net)
    for nets in spellings.values():
        if len(nets) > 1:
            raise CirError(f"nets {' and '.join(nets)} differ only in case")
    for port in ports:
        if port not in used:
            print(f"{path}: warning: port {port} connects to no device", file=sys.stderr)
    return cell


# SCHEMATIC

def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def snap(value):
    return int(math.ceil(value / GRID) * GRID)


class Sheet:
    def __init__(self):
        self.items = []
        self.labels = 0

    def text(self, text, x, y, size, layer=None):
        props = f"layer={layer}" if layer is not None else ""
        self.items.append(f"T {{{escape(text)}}} {x} {y} 0 0 {size} {size} {{{props}}}")

    def symbol(self, path, x, y, attributes, flip=0):
        self.items.append(f"C {{{path}}} {x} {y} 0 {flip} {{{' '.join(attributes)}}}")

    def label(self, net, x, y, side):
        self.labels += 1
        self.symbol(LABEL_SYMBOL, x, y, [f"name=l{self.labels}", f"lab={net}"], flip=int(side == "right"))

    def render(self):
        return "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n" + "\n".join(self.items) + "\n"


def attributes(device):
    result = [f"name={device.name}", f"model={device.model}"]
    if device.kind == "M":
        values = device.values()
        result += [f"{key}={device.params[key]}" for key in ("w", "l", "ng")]
        result += [f"{key}={format_value(values[key])}" for key in ("as", "ad", "ps", "pd")]
        return result
    # The PDK symbols evaluate their C and R texts in Tcl, which takes no SPICE suffixes.
    result += [f"{key}={format_value(parse_value(value))}" for key, value in device.params.items()]
    if device.kind == "R":
        result.append(f"body={device.nets[2]}")
    return result


def sizes(device):
    shown = [f"{key}={value}" for key, value in device.params.items() if (key, value) != ("m", "1")]
    if device.kind == "R":
        shown.append(f"body={device.nets[2]}")
    return " ".join(shown)


def draw(cell, source_name):
    sheet = Sheet()
    sheet.text(f"Generated by draw.py from {source_name}. Do not edit by hand.", 0, 0, 0.4)
    sheet.text(f".subckt {cell.name}", 0, 40, 0.35)
    for index, port in enumerate(cell.ports):
        sheet.symbol(PIN_SYMBOL, 0, TOP + PORT_PITCH * index, [f"name=p{index + 1}", f"lab={port}"])

    x = snap(100 + CHAR_LABEL * max([len(port) for port in cell.ports] + [4]))
    for label, devices in cell.sections:
        if label:
            sheet.text("\n".join(label), x, TOP, 0.35, layer=4)
        section_right = snap(x + 10 * max([len(line) for line in label] + [0]) + 40)
        top = snap(TOP + LINE_SECTION * len(label) + 40)

        rows = max(COLUMN_ROWS_MIN, math.ceil(math.sqrt(2 * len(devices))))
        for start in range(0, len(devices), rows):
            column = devices[start:start + rows]
            notes = [[sizes(device)] + textwrap.wrap(device.reason, NOTE_WRAP) for device in column]
            left = max(len(net) for device in column for net, _, _, side in device.pins() if side == "left")
            right = max([len(net) for device in column for net, _, _, side in device.pins() if side == "right"] + [0])
            origin_x = snap(x + 40 + CHAR_LABEL * left)
            note_x = origin_x + snap(max(100, 40 + CHAR_LABEL * right))

            y = top
            for device, note in zip(column, notes):
                origin_y = y + 40
                sheet.symbol(SYMBOLS[device.model], origin_x, origin_y, attributes(device))
                for net, dx, dy, side in device.pins():
                    sheet.label(net, origin_x + dx, origin_y + dy, side)
                sheet.text(note[0], note_x, origin_y - 30, 0.25, layer=13)
                sheet.text("\n".join(note[1:]), note_x, origin_y - 30 + LINE_NOTE, 0.25)
                y += max(ROW_PITCH_MIN, snap(LINE_NOTE * len(note) + 40))
            x = snap(note_x + CHAR_NOTE * max(len(line) for lines in notes for line in lines) + 60)
            if any(device.kind == "R" for device in column):
                x = max(x, origin_x + RES_TEXT)
        x = max(x, section_right)
    return sheet.render()


# NETLIST CHECK

def netlist_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    return lines


def check(cell, path):
    errors = []
    lines = netlist_lines(path)
    if not lines:
        return ["the netlist is empty"]
    instances = {}
    headers = []
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword in (".lib", ".include", ".inc", ".end"):
            errors.append(f"netlist contains {tokens[0]}")
        elif keyword == ".subckt":
            headers.append(tokens)
        elif tokens[0][0] not in "*.":
            instances[keyword] = tokens

    if len(headers) != 1:
        return errors + [f"expected one .subckt, found {len(headers)}"]
    if headers[0][1] != cell.name:
        errors.append(f".subckt {headers[0][1]}, expected {cell.name}")
    if headers[0][2:] != cell.ports:
        errors.append(f"ports {' '.join(headers[0][2:])}, expected {' '.join(cell.ports)}")
    if lines[-1].split()[0].lower() != ".ends":
        errors.append("the netlist does not end with .ends")

    expected = set()
    for device in cell.devices():
        key = "x" + device.name.lower()
        expected.add(key)
        tokens = instances.get(key)
        if tokens is None:
            errors.append(f"{device.name} is missing")
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        found = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
        if positional[:-1] != device.nets:
            errors.append(f"{tokens[0]}: nets {' '.join(positional[:-1])}, expected {' '.join(device.nets)}")
        if positional[-1:] != [device.model]:
            errors.append(f"{tokens[0]}: model {' '.join(positional[-1:])}, expected {device.model}")
        for name, value in device.values().items():
            try:
                same = math.isclose(parse_value(found.get(name, "")), value, rel_tol=1e-6)
            except ValueError:
                same = False
            if not same:
                errors.append(f"{tokens[0]}: {name}={found.get(name, '(none)')}, expected {format_value(value)}")
    for key in sorted(set(instances) - expected):
        errors.append(f"{instances[key][0]} is not in the .cir")
    return errors


# COMMAND LINE

def source_path(argument):
    path = Path(argument)
    return path if path.suffix == ".cir" else HERE / f"{argument}.cir"


def main(argv):
    if len(argv) == 2 and not argv[1].startswith("-"):
        source, netlist = source_path(argv[1]), None
    elif len(argv) == 4 and argv[1] == "--check":
        source, netlist = source_path(argv[2]), Path(argv[3])
    else:
        print("usage: draw.py CELL | draw.py --check CELL NETLIST", file=sys.stderr)
        return 2

    try:
        cell = read_cell(source)
        if netlist is None:
            source.with_suffix(".sch").write_text(draw(cell, source.name))
            return 0
        errors = check(cell, netlist)
    except CirError as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"draw.py: {error}", file=sys.stderr)
        return 1
    for error in errors:
        print(f"{netlist}: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
