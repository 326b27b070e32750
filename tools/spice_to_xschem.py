#!/usr/bin/env python3
# ==============================================================================
# spice_to_xschem.py    SPICE leaf-cell draft to xschem schematic
# ==============================================================================

import argparse
import ast
import math
import operator
import os
import re
import shutil
import sys
import textwrap
from pathlib import Path

FILE_HEADER = "v {xschem version=3.4.7 file_version=1.3}"

# ==============================================================================
# Kit devices
# ==============================================================================

KIT_DEVICES = {
    "sg13_lv_nmos": {"symbol": "sg13g2_pr/sg13_lv_nmos.sym", "body": False},
    "sg13_lv_pmos": {"symbol": "sg13g2_pr/sg13_lv_pmos.sym", "body": False},
    "cap_cmim":     {"symbol": "sg13g2_pr/cap_cmim.sym",     "body": False},
    "rhigh":        {"symbol": "sg13g2_pr/rhigh.sym",        "body": True},
    "rppd":         {"symbol": "sg13g2_pr/rppd.sym",         "body": True},
}
WIRE_CAP_SYMBOL = "devices/capa.sym"
WIRE_CAP_PREFIX = "cwire_"

# Attributes that the symbols fill in themselves, so a draft parameter of the
# same name would be ignored by the netlister.
FORMAT_RESERVED = {"name", "pinlist", "model", "spiceprefix", "body", "value", "symname"}

# ==============================================================================
# Layout grid (xschem units)
# ==============================================================================

TEXT_CHAR       = 29      # character width per unit of text size
LABEL_CHAR      = 9.6     # character width of a lab_pin text (size 0.33)
TEXT_LINE       = 50      # line pitch per unit of text size
PIN_PITCH       = 40
PORT_X          = 0
DEVICE_X        = 300
ROW_WIDTH       = 1300
DEVICE_GAP      = 40
ROW_GAP         = 60
TITLE_SIZE      = 0.6
GROUP_SIZE      = 0.35
COMMENT_SIZE    = 0.25
COMMENT_COLUMNS = 40


class DraftError(Exception):
    pass


# ==============================================================================
# SPICE numbers
# ==============================================================================

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)",
                    re.IGNORECASE)


def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def eng_format(value):
    if value == 0:
        return "0"
    suffixes = {12: "T", 9: "G", 6: "meg", 3: "k", 0: "", -3: "m", -6: "u",
                -9: "n", -12: "p", -15: "f", -18: "a"}
    exponent = int(math.floor(math.log10(abs(value)) / 3) * 3)
    exponent = max(-18, min(12, exponent))
    return f"{value / 10 ** exponent:.6g}{suffixes[exponent]}"


# ==============================================================================
# Draft parser
# ==============================================================================

class Device:
    def __init__(self, name, nodes, model, params, kind):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params        # list of (key, value) in draft order
        self.kind = kind            # "kit" or "wire_cap"
        self.comment = None


class Draft:
    def __init__(self):
        self.name = None
        self.ports = []
        self.banner = None
        self.groups = []            # list of (comment lines, devices)
        self.trailing = []


def strip_inline_comment(line):
    match = re.search(r"\s\$(\s|$)|;", line)
    return (line[:match.start()] if match else line).rstrip()


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_ruler(comment):
    body = comment.strip()
    return len(body) >= 3 and set(body) <= set("=-_#*")


def parse_device(line):
    tokens = strip_inline_comment(line).split()
    name = tokens[0]
    letter = name[0].lower()

    if letter == "c":
        if not name.lower().startswith(WIRE_CAP_PREFIX):
            raise DraftError(f"{name}: only Cwire_ wire-load capacitors may be ideal")
        if len(tokens) < 4 or "=" in tokens[3]:
            raise DraftError(f"{name}: expected 'Cwire_NAME n1 n2 VALUE'")
        params = [tuple(token.split("=", 1)) for token in tokens[4:]]
        return Device(name, tokens[1:3], None, [("value", tokens[3])] + params, "wire_cap")

    if letter != "x":
        raise DraftError(f"{name}: only kit subcircuits (X) and Cwire_ capacitors are supported")
    first_param = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    if first_param < 3:
        raise DraftError(f"{name}: no model name found")
    model = tokens[first_param - 1]
    if model.lower() not in KIT_DEVICES:
        raise DraftError(f"{name}: model {model} is not one of {', '.join(KIT_DEVICES)}")
    params = []
    for token in tokens[first_param:]:
        if "=" not in token:
            raise DraftError(f"{name}: cannot read parameter '{token}'")
        params.append(tuple(token.split("=", 1)))
    return Device(name, tokens[1:first_param - 1], model, params, "kit")


def parse_draft(text):
    draft = Draft()
    pending = []
    inside = False
    current = None

    for line in logical_lines(text):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            comment = stripped.lstrip("*").strip()
            if not inside:
                if comment and not is_ruler(comment) and draft.banner is None:
                    draft.banner = comment
            elif comment and not is_ruler(comment):
                pending.append(comment)
            continue

        keyword = stripped.split()[0].lower()
        if keyword == ".subckt":
            if draft.name is not None:
                raise DraftError("more than one .subckt in the draft")
            tokens = strip_inline_comment(stripped).split()
            if len(tokens) < 2:
                raise DraftError(".subckt without a name")
            if any("=" in token for token in tokens[2:]):
                raise DraftError(".subckt parameters are not supported")
            draft.name = tokens[1]
            draft.ports = tokens[2:]
            inside = True
        elif keyword == ".ends":
            draft.trailing = pending
            pending = []
            inside = False
        elif inside:
            if keyword.startswith("."):
                raise DraftError(f"control line inside the subcircuit: {stripped}")
            device = parse_device(stripped)
            if pending or current is None:
                current = (pending, [])
                draft.groups.append(current)
                pending = []
            current[1].append(device)

    if draft.name is None:
        raise DraftError("no .subckt found")
    if inside:
        raise DraftError(f".subckt {draft.name} has no .ends")

    names = [device.name.lower() for _, devices in draft.groups for device in devices]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise DraftError(f"duplicate instance names: {', '.join(duplicates)}")

    # Last comment line of a one-device block belongs to that device.
    for comments, devices in draft.groups:
        if len(devices) == 1 and comments:
            devices[0].comment = comments.pop()
    return draft


# ==============================================================================
# Symbols
# ==============================================================================

def kit_symbol_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise DraftError("PDK_ROOT is not set")
    return Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "xschem"


def xschem_devices_dir():
    share = os.environ.get("XSCHEM_SHAREDIR")
    if not share:
        binary = shutil.which("xschem")
        if not binary:
            raise DraftError("xschem not found in PATH and XSCHEM_SHAREDIR is not set")
        share = Path(binary).resolve().parent.parent / "share" / "xschem"
    return Path(share) / "xschem_library"


def symbol_path(reference):
    if reference.startswith("devices/"):
        return xschem_devices_dir() / reference
    return kit_symbol_dir() / reference


def read_attribute(block, key):
    match = re.search(r'(?:^|\s)' + key + r'="((?:[^"\\]|\\.)*)"', block)
    if match:
        return match.group(1)
    match = re.search(r'(?:^|\s)' + key + r'=(\S+)', block)
    return match.group(1) if match else None


class Symbol:
    def __init__(self, reference):
        path = symbol_path(reference)
        if not path.is_file():
            raise DraftError(f"symbol not found: {path}")
        text = path.read_text()
        self.reference = reference

        self.pins = []
        for match in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{([^}]*)\}", text, re.MULTILINE):
            x1, y1, x2, y2 = (float(value) for value in match.group(1, 2, 3, 4))
            attributes = match.group(5)
            number = read_attribute(attributes, "sim_pinnumber")
            self.pins.append((int(number) if number else len(self.pins),
                              read_attribute(attributes, "name"),
                              (x1 + x2) / 2, (y1 + y2) / 2))
        self.pins.sort(key=lambda pin: pin[0])

        header = re.search(r"^K \{(.*?)^\}", text, re.MULTILINE | re.DOTALL)
        block = header.group(1) if header else ""
        self.format = read_attribute(block, "format") or ""
        self.lvs_format = read_attribute(block, "lvs_format")
        self.parameters = set(re.findall(r"@(\w+)", self.format)) - FORMAT_RESERVED
        self.defaults = {}
        for line in block.splitlines():
            match = re.match(r'\s*(?:template=")?(\w+)=(.*)$', line)
            if match:
                self.defaults.setdefault(match.group(1), match.group(2).replace('\\"', "").strip('"'))

        self.texts = []
        for match in re.finditer(r"^T \{((?:[^{}\\]|\\.)*)\} (\S+) (\S+) (\d) (\d) (\S+) (\S+) \{([^}]*)\}",
                                 text, re.MULTILINE):
            self.texts.append((match.group(1), float(match.group(2)), int(match.group(4)),
                               int(match.group(5)), float(match.group(6)), match.group(8)))

    def text_extent(self, attributes):
        """Estimated reach of the symbol texts left and right of the origin."""
        values = dict(self.defaults)
        values.update(attributes)
        left = right = 0.0
        for text, x, rotation, flip, size, properties in self.texts:
            if "hide" in properties or rotation in (1, 3):
                continue
            shown = re.sub(r"@([#\w:]+)",
                           lambda match: "" if match.group(1).startswith(("#", "spice_get"))
                           else values.get(match.group(1), match.group(1)), text)
            width = len(shown.replace("tcleval(", "").replace("\\", "")) * TEXT_CHAR * size
            if (rotation == 0) == (flip == 0):
                right = max(right, x + width)
            else:
                left = max(left, -x + width)
        return left, right


# ==============================================================================
# Schematic writer
# ==============================================================================

def escape_text(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def check_value(device, key, value):
    if not re.fullmatch(r'[^\s"{}\\]+', value):
        raise DraftError(f"{device.name}: value '{key}={value}' cannot be stored as an xschem attribute")


def label_orientation(x, y):
    if abs(x) >= abs(y):
        return (0, 0) if x < 0 else (0, 1)
    return (1, 0) if y < 0 else (3, 0)


def snap(value, grid=10):
    return int(math.ceil(value / grid) * grid)


class Placement:
    def __init__(self, device, symbol, pins, attributes):
        self.device = device
        self.symbol = symbol
        self.pins = pins                # list of (net, x, y) relative to origin
        self.attributes = attributes
        self.text_left, self.text_right = symbol.text_extent(dict(attributes))
        self.comment_lines = (textwrap.wrap(device.comment, COMMENT_COLUMNS)
                              if device.comment else [])

    def reach(self, side):
        lengths = [len(net) for net, x, y in self.pins if label_orientation(x, y) == side]
        return 10 + LABEL_CHAR * max(lengths, default=0)

    def left_room(self):
        edge = min((x for _, x, _ in self.pins), default=0)
        return snap(max(self.text_left, -edge + self.reach((0, 0))) + 10)

    def comment_x(self):
        return snap(self.text_right + 20)

    def width(self):
        width = self.left_room() + self.text_right
        if self.comment_lines:
            width = self.left_room() + self.comment_x() + COMMENT_SIZE * TEXT_CHAR * COMMENT_COLUMNS
        return snap(width)

    def above(self):
        return snap(-min((y for _, _, y in self.pins), default=0) + self.reach((1, 0)))

    def below(self):
        comment = len(self.comment_lines) * TEXT_LINE * COMMENT_SIZE - 30
        return snap(max(max((y for _, _, y in self.pins), default=0) + self.reach((3, 0)), comment))


def place_device(device, symbols):
    has_body = device.kind == "kit" and KIT_DEVICES[device.model.lower()]["body"]
    if device.kind == "wire_cap":
        reference = WIRE_CAP_SYMBOL
        attributes = [("name", device.name)]
    else:
        reference = KIT_DEVICES[device.model.lower()]["symbol"]
        if len(device.name) < 2:
            raise DraftError(f"{device.name}: name too short")
        # The kit symbols print spiceprefix (X) ahead of the name, so the
        # leading X of the draft name is moved into that attribute.
        attributes = [("name", device.name[1:])]
    if reference not in symbols:
        symbols[reference] = Symbol(reference)
    symbol = symbols[reference]

    expected = len(symbol.pins) + (1 if has_body else 0)
    if len(device.nodes) != expected:
        raise DraftError(f"{device.name}: {len(device.nodes)} nodes given, {reference} needs {expected}")

    for key, value in device.params:
        check_value(device, key, value)
        if device.kind == "wire_cap" and key == "value":
            attributes.append((key, value))
            continue
        if key.lower() not in symbol.parameters:
            raise DraftError(f"{device.name}: parameter {key} is not written by {reference}")
        attributes.append((key.lower(), value))
    if device.kind == "kit":
        attributes.append(("model", device.model))
        if has_body:
            attributes.append(("body", device.nodes[-1]))
        attributes.append(("spiceprefix", "X"))
    else:
        attributes.append(("lvs_ignore", "true"))

    pins = [(net, x, y) for net, (_, _, x, y) in zip(device.nodes, symbol.pins)]
    return Placement(device, symbol, pins, attributes)


def build_rows(draft, placements):
    rows = []
    row = None
    for comments, devices in draft.groups:
        items = [placements[device.name] for device in devices]
        if comments or len(devices) > 1 or row is None or row["header"]:
            row = {"header": comments, "items": []}
            rows.append(row)
        width = sum(item.width() + DEVICE_GAP for item in row["items"])
        for item in items:
            if row["items"] and width + item.width() > ROW_WIDTH:
                row = {"header": [], "items": []}
                rows.append(row)
                width = 0
            row["items"].append(item)
            width += item.width() + DEVICE_GAP
        if comments or len(devices) > 1:
            row = None
    return rows


def write_schematic(draft, directions):
    symbols = {}
    placements = {}
    for _, devices in draft.groups:
        for device in devices:
            placements[device.name] = place_device(device, symbols)

    for placement in placements.values():
        if re.fullmatch(r"[lp]\d+", placement.attributes[0][1]):
            raise DraftError(f"{placement.device.name}: name clashes with the label names")

    # Texts go ahead of the instances, in the order xschem itself saves them.
    texts = []
    instances = []

    # title
    title = f"{draft.name}.sch"
    if draft.banner:
        words = draft.banner.split(None, 1)
        description = words[1] if len(words) > 1 and words[0].endswith(".spice") else draft.banner
        title = f"{title}    {description}"
    texts.append(f"T {{{escape_text(title)}}} {PORT_X} -80 0 0 {TITLE_SIZE} {TITLE_SIZE} {{}}")

    # ports
    for index, port in enumerate(draft.ports):
        symbol = {"in": "ipin", "out": "opin"}.get(directions.get(port), "iopin")
        y = index * PIN_PITCH
        instances.append(f"C {{devices/{symbol}.sym}} {PORT_X} {y} 0 0 {{name=p{index + 1} lab={port}}}")

    # devices and labels
    label_count = 0
    y = 0
    for row in build_rows(draft, placements):
        for text in row["header"]:
            texts.append(f"T {{{escape_text(text)}}} {DEVICE_X} {y} 0 0 {GROUP_SIZE} {GROUP_SIZE} {{}}")
            y += snap(TEXT_LINE * GROUP_SIZE)
        above = max(item.above() for item in row["items"])
        below = max(item.below() for item in row["items"])
        origin_y = y + above
        x = DEVICE_X
        for item in row["items"]:
            origin_x = x + item.left_room()
            properties = " ".join(f"{key}={value}" for key, value in item.attributes)
            instances.append(f"C {{{item.symbol.reference}}} {origin_x} {origin_y} 0 0 {{{properties}}}")
            for net, pin_x, pin_y in item.pins:
                label_count += 1
                rotation, flip = label_orientation(pin_x, pin_y)
                instances.append(f"C {{devices/lab_pin.sym}} {origin_x + pin_x:g} {origin_y + pin_y:g} "
                                 f"{rotation} {flip} {{name=l{label_count} lab={net}}}")
            if item.comment_lines:
                text = escape_text("\n".join(item.comment_lines))
                texts.append(f"T {{{text}}} {origin_x + item.comment_x()} {origin_y - 30} 0 0 "
                             f"{COMMENT_SIZE} {COMMENT_SIZE} {{}}")
            x += item.width() + DEVICE_GAP
        y = origin_y + below + ROW_GAP

    for text in draft.trailing:
        texts.append(f"T {{{escape_text(text)}}} {DEVICE_X} {y} 0 0 {GROUP_SIZE} {GROUP_SIZE} {{}}")
        y += snap(TEXT_LINE * GROUP_SIZE)

    header = [FILE_HEADER, "G {}", "K {}", "V {}", "S {}", "F {}", "E {}"]
    return "\n".join(header + texts + instances) + "\n"


# ==============================================================================
# LVS netlist repair
# ==============================================================================

OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate_arithmetic(expression):
    numbers = NUMBER.sub(lambda match: repr(spice_number(match.group(0))), expression)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise ValueError(f"unsupported expression: {expression}")

    return walk(ast.parse(numbers.strip(), mode="eval"))


def eval_lvs_netlist(path):
    """Replace expr_eng(...) left unevaluated by xschem 3.4.7 with its value."""
    text = Path(path).read_text()
    lines = logical_lines(text)
    changed = 0
    output = []
    for line in lines:
        while True:
            start = line.find("expr_eng(")
            if start < 0:
                break
            depth = 0
            end = None
            for index in range(start + len("expr_eng"), len(line)):
                if line[index] == "(":
                    depth += 1
                elif line[index] == ")":
                    depth -= 1
                    if depth == 0:
                        end = index
                        break
            if end is None:
                raise DraftError(f"{path}: unbalanced expr_eng in: {line}")
            # Attributes that came from the symbol template are left as @name
            # inside the expression, while the same line carries their values.
            known = dict(re.findall(r"(\w+)=(\S+)", line))
            expression = re.sub(r"@(\w+)", lambda match: known.get(match.group(1), match.group(0)),
                                line[start + len("expr_eng("):end])
            value = evaluate_arithmetic(expression)
            line = line[:start] + eng_format(value) + line[end + 1:]
            changed += 1
        output.append(line)
    Path(path).write_text("\n".join(output) + "\n")
    return changed


# ==============================================================================
# Command line
# ==============================================================================

def name_list(text):
    return [name for name in (text or "").split(",") if name]


def main():
    parser = argparse.ArgumentParser(description="Convert a SPICE leaf-cell draft into an xschem schematic.")
    parser.add_argument("draft", nargs="?", help="draft file holding one .subckt")
    parser.add_argument("-o", "--output-dir", default="xschem", help="folder for NAME.sch (default: xschem)")
    parser.add_argument("--input", default="", help="comma list of ports drawn as ipin")
    parser.add_argument("--output", default="", help="comma list of ports drawn as opin")
    parser.add_argument("--eval-lvs", metavar="NETLIST", help="evaluate expr_eng() in an xschem LVS netlist in place")
    arguments = parser.parse_args()

    try:
        if arguments.eval_lvs:
            count = eval_lvs_netlist(arguments.eval_lvs)
            print(f"{arguments.eval_lvs}: {count} expr_eng value(s) evaluated")
            return 0
        if not arguments.draft:
            parser.error("a draft file is needed")

        draft = parse_draft(Path(arguments.draft).read_text())
        directions = {name: "in" for name in name_list(arguments.input)}
        directions.update({name: "out" for name in name_list(arguments.output)})
        unknown = sorted(set(directions) - set(draft.ports))
        if unknown:
            raise DraftError(f"not a port of {draft.name}: {', '.join(unknown)}")

        output_dir = Path(arguments.output_dir)
        output_dir.mkdir(parents=True, exist_ok=True)
        target = output_dir / f"{draft.name}.sch"
        target.write_text(write_schematic(draft, directions))
        count = sum(len(devices) for _, devices in draft.groups)
        print(f"{target}: {count} devices, {len(draft.ports)} ports")
        return 0
    except (DraftError, OSError, ValueError) as error:
        print(f"spice_to_xschem: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
