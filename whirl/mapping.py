"""Yosys mapping and OpenSTA timing of the Johnson counter on our own Liberty."""

import json
import re
import shlex
import shutil
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from whirl.kits import KitError, _display, _liberty_tokens

ROOT = Path(__file__).resolve().parents[1]
STA = ROOT / "sta"
DESIGN = STA / "johnson.v"
TOP = "johnson"
STA_SCRIPT = STA / "johnson.tcl"
# a library without a flip-flop maps this design instead
CHAIN_DESIGN = STA / "chain.v"
CHAIN_TOP = "chain"
CHAIN_SCRIPT = STA / "chain.tcl"

COMMITTED = {
    "sky130A": ROOT / "lib" / "sky130A_tt" / "whirl_sky130A_tt.lib",
    "ihp-sg13g2": ROOT / "lib" / "ihp-sg13g2_tt" / "whirl_sg13g2_tt.lib",
}

TOOL_TIMEOUT_S = 300

DIRECTIONS = ("input", "output", "inout", "internal")

# Yosys starts a message with "Warning:" or "ERROR:", after "file:line: " when it
# has a source line, and ends with "Warnings: N unique messages". OpenSTA writes
# "Warning NNN:", "Error:" and "Error NNN:" at the start of the line.
TOOL_PROBLEM = re.compile(r"(?:^|:\s)\s*(?:warning|error)s?\b", re.IGNORECASE)


class MappingError(KitError):
    pass


# Liberty cells

@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    function: str | None
    line: int


@dataclass(frozen=True)
class Cell:
    name: str
    pins: dict[str, Pin]
    flip_flop: bool
    line: int
    # clocked_on and next_state of the ff group, as written
    clocked_on: str | None = None
    next_state: str | None = None

    def of_direction(self, direction):
        return [pin for pin in self.pins.values() if pin.direction == direction]


@dataclass
class _Group:
    kind: str
    args: list[str]
    line: int
    attributes: list[tuple[str, list[str], int]] = field(default_factory=list)
    groups: list["_Group"] = field(default_factory=list)


def _library(path) -> tuple["_Group", str]:
    """The library group of a Liberty file, every group parsed, and the file's name for messages."""
    path = Path(path)
    name = _display(path)
    if not path.is_file():
        raise MappingError(f"{name}: file not found")
    try:
        with path.open(encoding="utf-8", errors="replace") as handle:
            tokens = list(_liberty_tokens(handle, path))
    except KitError as error:
        raise MappingError(str(error)) from None

    top = _Group("", [], 1)
    _parse_body(tokens, 0, top, name, outermost=True)
    if top.attributes:
        attribute, _, line = top.attributes[0]
        raise MappingError(f"{name}:{line}: {attribute} outside the library group")
    libraries = [group for group in top.groups if group.kind == "library"]
    if len(top.groups) != 1 or len(libraries) != 1:
        raise MappingError(f"{name}: expected exactly one library group, found {[group.kind for group in top.groups]}")
    return libraries[0], name


TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}
LOAD_UNITS = {"pf": 1e-12, "ff": 1e-15}


def _numbers(values: list[str], line: int, what: str, name: str) -> list[float]:
    try:
        return [float(word) for value in values for word in value.replace(",", " ").split()]
    except ValueError:
        raise MappingError(f"{name}:{line}: {what} holds a word that is not a number") from None


def holds(condition: str, state: dict[str, int]) -> bool:
    """Whether a `when` of and-ed pins, each one maybe inverted, holds at the given pin levels."""
    result = True
    for term in re.split(r"[&*]", condition.strip('"')):
        pin, inverted = unary_function(term)
        if pin not in state:
            raise MappingError(f"when '{condition}' names {pin}, whose level is not given")
        result &= bool(state[pin]) != inverted
    return result


def delay_table(path, cell: str, table: str, pin: str | None = None, related: str | None = None,
                state: dict[str, int] | None = None) -> tuple[list[float], list[float], list[list[float]]]:
    """Transitions (s), loads (F) and values (s) of one delay table of a cell, as our own library writes
    it: index_1 the input transition and index_2 the load, from the table's template where the table
    gives no index of its own.

    The table may be picked by its output pin, its related pin and the pin levels of a state, where an
    arc without a `when` holds in every state. Exactly one table must remain.
    """
    library, name = _library(path)
    units = {key: values for key, values, _ in library.attributes}
    time_unit = TIME_UNITS.get("".join(units.get("time_unit", ["?"])).strip('"').lower())
    load = [word.strip('"').lower() for word in units.get("capacitive_load_unit", [])]
    if time_unit is None or len(load) != 2 or load[1] not in LOAD_UNITS:
        raise MappingError(f"{name}: time_unit {units.get('time_unit')} or capacitive_load_unit "
                           f"{units.get('capacitive_load_unit')} is not one this reader knows")
    load_unit = float(load[0]) * LOAD_UNITS[load[1]]
    templates = {group.args[0]: group for group in library.groups if group.kind == "lu_table_template" and group.args}
    found = [group for group in library.groups if group.kind == "cell" and group.args == [cell]]
    if len(found) != 1:
        raise MappingError(f"{name}: {len(found)} cells named {cell}")
    tables = []
    for group in found[0].groups:
        if group.kind != "pin" or pin is not None and group.args != [pin]:
            continue
        for timing in group.groups:
            if timing.kind != "timing":
                continue
            if related is not None and (_single(timing, "related_pin", name) or "").strip('"') != related:
                continue
            condition = _single(timing, "when", name)
            if state is not None and condition is not None and not holds(condition, state):
                continue
            tables += [inner for inner in timing.groups if inner.kind == table]
    if len(tables) != 1:
        chosen = "".join(f" {label} {value}" for label, value in (("on pin", pin), ("from", related), ("in state", state))
                         if value is not None)
        raise MappingError(f"{name}: cell {cell} holds {len(tables)} {table} tables{chosen}, one is expected")
    group = tables[0]
    own = {key: (values, line) for key, values, line in group.attributes}
    if not group.args or group.args[0] not in templates:
        raise MappingError(f"{name}:{group.line}: {table} of {cell} names no template of the library")
    template = templates[group.args[0]]
    variables = {key: values[0] for key, values, _ in template.attributes if key.startswith("variable_")}
    if variables != {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance"}:
        raise MappingError(f"{name}:{template.line}: template {template.args[0]} has variables {variables}")
    axes = {key: (values, line) for key, values, line in template.attributes if key.startswith("index_")}
    axes.update({key: value for key, value in own.items() if key.startswith("index_")})
    if "index_1" not in axes or "index_2" not in axes or "values" not in own:
        raise MappingError(f"{name}:{group.line}: {table} of {cell} lacks an index or its values")
    transitions = [value * time_unit for value in _numbers(*axes["index_1"], "index_1", name)]
    loads = [value * load_unit for value in _numbers(*axes["index_2"], "index_2", name)]
    values, line = own["values"]
    rows = [_numbers([row], line, "values", name) for row in values]
    if len(rows) != len(transitions) or any(len(row) != len(loads) for row in rows):
        raise MappingError(f"{name}:{line}: {table} of {cell} holds {len(rows)} rows of "
                           f"{sorted({len(row) for row in rows})} values for a {len(transitions)} by {len(loads)} table")
    return transitions, loads, [[value * time_unit for value in row] for row in rows]


def read_cells(path) -> dict[str, Cell]:
    """Cells of a Liberty file by name, with the pins, directions, functions and ff groups.

    Only what the mapping needs is kept. Every group is parsed, so a garbled
    statement anywhere in the file fails.
    """
    library, name = _library(path)
    libraries = [library]
    cells = {}
    for group in libraries[0].groups:
        if group.kind != "cell":
            continue
        cell = _cell(group, name)
        if cell.name in cells:
            raise MappingError(f"{name}:{group.line}: cell {cell.name} given again, first at line {cells[cell.name].line}")
        cells[cell.name] = cell
    if not cells:
        raise MappingError(f"{name}: library has no cell")
    return cells


def _parse_body(tokens, position, group, name, outermost=False):
    # Fills group from tokens[position:] up to its closing brace, or up to the
    # end of the file for the outermost, and gives the position after it.
    def skip_newlines(at):
        while tokens[at][0] == "newline":
            at += 1
        return at

    while True:
        position = skip_newlines(position)
        kind, text, line = tokens[position]
        position += 1
        if kind == ";":
            continue
        if kind == "}":
            if outermost:
                raise MappingError(f"{name}:{line}: '}}' closes no group")
            return position
        if kind == "end":
            if not outermost:
                raise MappingError(f"{name}:{line}: group {group.kind} of line {group.line} is not closed")
            return position
        if kind != "word":
            raise MappingError(f"{name}:{line}: expected an attribute or group name, found '{text}'")

        position = skip_newlines(position)
        follow = tokens[position]
        position += 1
        if follow[0] == ":":
            values = []
            while tokens[position][0] not in (";", "newline", "}", "end"):
                if tokens[position][0] in ("(", ")", "{", ":"):
                    raise MappingError(f"{name}:{line}: garbled value of {text}")
                values.append(tokens[position][1])
                position += 1
            if not values:
                raise MappingError(f"{name}:{line}: {text} has no value")
            group.attributes.append((text, values, line))
        elif follow[0] == "(":
            args = []
            position = skip_newlines(position)
            while tokens[position][0] != ")":
                if tokens[position][0] in ("(", "{", "}", ";", ":", "end"):
                    raise MappingError(f"{name}:{line}: {text} has no closing ')'")
                if tokens[position][0] != ",":
                    args.append(tokens[position][1])
                position = skip_newlines(position + 1)
            position = skip_newlines(position + 1)
            if tokens[position][0] == "{":
                inner = _Group(text, args, line)
                position = _parse_body(tokens, position + 1, inner, name)
                group.groups.append(inner)
            else:
                group.attributes.append((text, args, line))
        else:
            raise MappingError(f"{name}:{line}: garbled statement at '{text}'")


def _single(group, attribute, name):
    found = [(values, line) for key, values, line in group.attributes if key == attribute]
    if len(found) > 1:
        raise MappingError(f"{name}:{found[1][1]}: {attribute} given again, first at line {found[0][1]}")
    if not found:
        return None
    return " ".join(found[0][0])


def _cell(group, name):
    if len(group.args) != 1:
        raise MappingError(f"{name}:{group.line}: cell group needs one name, found {group.args}")
    pins = {}
    for inner in group.groups:
        if inner.kind in ("bus", "bundle"):
            raise MappingError(f"{name}:{inner.line}: {inner.kind} pins are not read by the mapping")
        if inner.kind != "pin":
            continue
        if not inner.args:
            raise MappingError(f"{name}:{inner.line}: pin group without a name")
        direction = _single(inner, "direction", name)
        if direction is None:
            raise MappingError(f"{name}:{inner.line}: pin {' '.join(inner.args)} of {group.args[0]} has no direction")
        if direction not in DIRECTIONS:
            raise MappingError(f"{name}:{inner.line}: pin {' '.join(inner.args)} of {group.args[0]} has direction {direction}")
        function = _single(inner, "function", name)
        for pin_name in inner.args:
            if pin_name in pins:
                raise MappingError(f"{name}:{inner.line}: pin {pin_name} of {group.args[0]} given again")
            pins[pin_name] = Pin(pin_name, direction, function, inner.line)
    flops = [inner for inner in group.groups if inner.kind in ("ff", "ff_bank")]
    if len(flops) > 1:
        raise MappingError(f"{name}:{flops[1].line}: {group.args[0]} has a second {flops[1].kind} group")
    if not flops:
        return Cell(group.args[0], pins, False, group.line)
    return Cell(group.args[0], pins, True, group.line,
                _single(flops[0], "clocked_on", name), _single(flops[0], "next_state", name))


# one-input functions

FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(.))")


def unary_function(text: str) -> tuple[str, bool]:
    """The pin and the inversion of a Liberty function of one pin, such as "A", "!A", "A'" or "(!A)".

    Anything else, for example "A&B" or a constant, is refused with MappingError.
    """
    tokens = []
    for match in FUNCTION_TOKEN.finditer(text.rstrip()):
        tokens.append(("name", match.group(1)) if match.group(1) else ("op", match.group(2)))
    position = 0

    def expression():
        nonlocal position
        inverted = False
        while position < len(tokens) and tokens[position] == ("op", "!"):
            inverted = not inverted
            position += 1
        if position >= len(tokens):
            raise MappingError(f"function '{text}' ends early")
        kind, value = tokens[position]
        position += 1
        if kind == "name":
            pin = value
        elif value == "(":
            pin, inner = expression()
            inverted ^= inner
            if position >= len(tokens) or tokens[position] != ("op", ")"):
                raise MappingError(f"function '{text}' has no closing ')'")
            position += 1
        else:
            raise MappingError(f"function '{text}' is not a function of one pin")
        while position < len(tokens) and tokens[position] == ("op", "'"):
            inverted = not inverted
            position += 1
        return pin, inverted

    pin, inverted = expression()
    if position != len(tokens):
        raise MappingError(f"function '{text}' is not a function of one pin")
    return pin, inverted


def _one_input_cells(cells, inverted):
    # one input, one output whose function is that input, or its negation
    found = []
    for cell in cells.values():
        inputs, outputs = cell.of_direction("input"), cell.of_direction("output")
        if cell.flip_flop or len(inputs) != 1 or len(outputs) != 1 or len(cell.pins) != 2:
            continue
        if outputs[0].function is None:
            continue
        try:
            pin, negated = unary_function(outputs[0].function)
        except MappingError:
            continue
        if pin == inputs[0].name and negated == inverted:
            found.append((cell, inputs[0].name, outputs[0].name))
    return found


def techmap_verilog(cells: dict[str, Cell], library: str = "the library") -> str:
    """Yosys techmap Verilog that puts $_NOT_ and $_BUF_ onto the library's own inverter and buffer."""
    text = [f"// $_NOT_ and $_BUF_ onto {library}, generated from the cells' functions", ""]
    for gate, inverted, what in (("$_NOT_", True, "inverter"), ("$_BUF_", False, "buffer")):
        found = _one_input_cells(cells, inverted)
        if not found:
            raise MappingError(f"{library} has no {what} (a one-input cell whose function is {'!A' if inverted else 'A'})")
        if len(found) > 1:
            raise MappingError(f"{library} has {len(found)} {what}s ({', '.join(cell.name for cell, _, _ in found)}), the map takes one")
        cell, input_pin, output_pin = found[0]
        text += [
            f"module {_verilog_name(gate)} (A, Y);",
            "  input A;",
            "  output Y;",
            f"  {_verilog_name(cell.name)} _TECHMAP_REPLACE_ (.{_verilog_name(input_pin)}(A), .{_verilog_name(output_pin)}(Y));",
            "endmodule",
            "",
        ]
    return "\n".join(text)


def _verilog_name(name):
    if re.fullmatch(r"[A-Za-z_][\w$]*", name):
        return name
    return f"\\{name} "


# mapped netlist

NETLIST_TOKEN = re.compile(r"\s*(?:(\\\S+)|([A-Za-z_][\w$]*)|(\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)|(\S))")
DECLARATIONS = ("input", "output", "inout", "wire")
# what a plain connection in an assign may hold
CONNECTION = set("[]:{},=")


@dataclass(frozen=True)
class Instance:
    cell: str
    name: str
    pins: tuple[str, ...]


def read_netlist(text: str, top: str = TOP) -> list[Instance]:
    """Instances of the one module of a netlist written by Yosys with write_verilog -noexpr.

    Declarations, instances and plain assigns are read. An assign with an
    operator, a process or a second module is unmapped logic and fails.
    """
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in NETLIST_TOKEN.finditer(text.rstrip()):
        escaped, word, number, other = match.groups()
        if escaped:
            tokens.append(("name", escaped[1:]))
        elif word:
            tokens.append(("word", word))
        elif number:
            tokens.append(("number", number))
        else:
            tokens.append(("op", other))

    def statement(at):
        # tokens up to the next ';' and the position after it
        end = at
        while end < len(tokens) and tokens[end] != ("op", ";"):
            end += 1
        if end == len(tokens):
            raise MappingError("netlist ends inside a statement")
        return tokens[at:end], end + 1

    modules = [index for index, token in enumerate(tokens) if token == ("word", "module")]
    if len(modules) != 1:
        raise MappingError(f"netlist holds {len(modules)} modules, expected exactly {top}")
    header, position = statement(modules[0] + 1)
    if not header or header[0][1] != top:
        raise MappingError(f"netlist module is {header[0][1] if header else 'unnamed'}, expected {top}")

    instances = []
    while True:
        if position >= len(tokens):
            raise MappingError("netlist has no endmodule")
        kind, value = tokens[position]
        if (kind, value) == ("word", "endmodule"):
            break
        body, position = statement(position)
        if kind == "word" and value in DECLARATIONS:
            continue
        if kind == "word" and value == "assign":
            operators = {text for token_kind, text in body[1:] if token_kind == "op"} - CONNECTION
            if operators:
                raise MappingError(f"netlist assigns logic ({' '.join(text for _, text in body)})")
            continue
        if kind not in ("word", "name") or len(body) < 3 or body[2] != ("op", "("):
            raise MappingError(f"netlist holds something other than a cell instance: {' '.join(text for _, text in body)}")
        pins = tuple(body[index + 1][1] for index, token in enumerate(body[:-1]) if token == ("op", "."))
        instances.append(Instance(value, body[1][1], pins))
    if position + 1 != len(tokens):
        raise MappingError("netlist goes on after endmodule")
    return instances


def check_netlist(text: str, cells: dict[str, Cell], top: str = TOP, flip_flops: bool = True) -> dict[str, int]:
    """Cell counts of a mapped netlist, which must hold only library cells and at least one flip-flop,
    or with flip_flops false, the library's inverter and buffer and no flip-flop."""
    counts = Counter()
    for instance in read_netlist(text, top):
        if instance.cell.startswith("$"):
            raise MappingError(f"instance {instance.name} is an unmapped {instance.cell}")
        if instance.cell not in cells:
            raise MappingError(f"instance {instance.name} is a {instance.cell}, which is not in the library")
        stray = [pin for pin in instance.pins if pin not in cells[instance.cell].pins]
        if stray:
            raise MappingError(f"instance {instance.name} of {instance.cell} connects {stray}, which the cell does not have")
        counts[instance.cell] += 1
    if flip_flops and not any(cells[name].flip_flop for name in counts):
        raise MappingError(f"mapped netlist has no flip-flop (cells {dict(counts)})")
    if not flip_flops:
        kinds = {name for name in counts if not cells[name].flip_flop}
        if len(kinds) != 2 or len(kinds) != len(counts):
            raise MappingError(f"the chain maps onto {dict(counts)}, not onto one inverter and one buffer")
    return dict(sorted(counts.items()))


# nets of a mapped netlist

HIGH, LOW = "vdd", "0"
LEVELS = {"1": HIGH, "0": LOW}


@dataclass(frozen=True)
class Placed:
    cell: str
    name: str
    nets: dict[str, str | None]  # pin to net, vdd or 0 where tied, None for an open output


@dataclass(frozen=True)
class Wiring:
    ports: dict[str, str]  # port bit to its net
    directions: dict[str, str]  # port bit to input or output
    instances: tuple[Placed, ...]
    drivers: dict[str, tuple[str | None, str]]  # net to (instance, pin), or (None, port bit)

    def instance(self, name: str) -> Placed:
        return next(placed for placed in self.instances if placed.name == name)


def _unique_keys(pairs):
    keys = [key for key, _ in pairs]
    twice = sorted({key for key in keys if keys.count(key) > 1})
    if twice:
        raise MappingError(f"netlist JSON gives {', '.join(twice)} twice in one object")
    return dict(pairs)


def _entry(record, key, kind, where):
    value = record.get(key) if isinstance(record, dict) else None
    if not isinstance(value, kind):
        raise MappingError(f"netlist JSON: {where} has no {key} {kind.__name__}")
    return value


def _vector(bits, where):
    # bit numbers, and "0", "1", "x" or "z" for constants
    if not isinstance(bits, list):
        raise MappingError(f"netlist JSON: {where} has no bit list")
    for bit in bits:
        if bit not in ("0", "1", "x", "z") and (isinstance(bit, bool) or not isinstance(bit, int)):
            raise MappingError(f"netlist JSON: {where} holds the bit {bit!r}")
    return bits


def _named_bits(name, record, where):
    # (bit, name of the bit) from the least significant bit up, as Verilog indexes it
    bits = _vector(record.get("bits") if isinstance(record, dict) else None, where)
    offset, upto = record.get("offset", 0), record.get("upto", 0)
    if not isinstance(offset, int) or upto not in (0, 1):
        raise MappingError(f"netlist JSON: {where} has offset {offset!r} and upto {upto!r}")
    if len(bits) == 1 and not offset and not upto:
        return [(bits[0], name)]
    return [(bit, f"{name}[{offset + (len(bits) - 1 - index if upto else index)}]") for index, bit in enumerate(bits)]


def read_wiring(source, cells: dict[str, Cell], top: str = TOP) -> Wiring:
    """Net of every instance pin and port bit of a netlist written by Yosys with write_json.

    source is the JSON text, or a Path to the file. The constants "1" and "0" become vdd and 0.
    Anything that cannot be placed on a deck fails: an unknown cell or pin, a pin left out or of
    more than one bit, an inout pin or port, an x or z, a net with two drivers, an input with
    none, or a constant on an output.
    """
    if isinstance(source, Path):
        if not source.is_file():
            raise MappingError(f"{_display(source)}: file not found")
        source = source.read_text()
    try:
        design = json.loads(source, object_pairs_hook=_unique_keys)
    except json.JSONDecodeError as error:
        raise MappingError(f"netlist JSON is garbled: {error}") from None

    # one module besides the library cells
    modules = _entry(design, "modules", dict, "the design")
    others = sorted(name for name in modules if name != top and name not in cells)
    if top not in modules or others:
        raise MappingError(f"netlist JSON holds the modules {sorted(modules)}, expected {top} and library cells")
    module = modules[top]
    ports = _entry(module, "ports", dict, f"module {top}")
    instances = _entry(module, "cells", dict, f"module {top}")
    netnames = _entry(module, "netnames", dict, f"module {top}")

    # a name for every bit, from a port, else from a shown net name, else from any
    directions, port_bits, names = {}, {}, {}
    for port, record in ports.items():
        direction = _entry(record, "direction", str, f"port {port}")
        if direction not in ("input", "output"):
            raise MappingError(f"netlist port {port} is an {direction}, which cannot be placed")
        for bit, name in _named_bits(port, record, f"port {port}"):
            directions[name], port_bits[name] = direction, bit
            names.setdefault(bit, name)
    shown = sorted(netnames, key=lambda name: (_entry(netnames[name], "hide_name", int, f"net {name}") != 0, name))
    for name in shown:
        for bit, bit_name in _named_bits(name, netnames[name], f"net {name}"):
            names.setdefault(bit, bit_name)
    taken = {HIGH: "1", LOW: "0"}

    def net(bit, where):
        if bit in ("x", "z"):
            raise MappingError(f"{where} is {bit}, which cannot be placed")
        name = LEVELS.get(bit) or names.get(bit, f"n{bit}")
        if taken.setdefault(name, bit) != bit:
            raise MappingError(f"netlist has two nets named {name}")
        return name

    port_nets = {name: net(bit, f"netlist port {name}") for name, bit in port_bits.items()}
    drivers = {}
    for name, node in port_nets.items():
        if directions[name] == "input":
            if node in (HIGH, LOW) or node in drivers:
                raise MappingError(f"netlist input {name} is on {node}, which is a constant or another input")
            drivers[node] = (None, name)

    # instances
    placed = []
    for name, record in instances.items():
        cell_name = _entry(record, "type", str, f"instance {name}")
        connections = _entry(record, "connections", dict, f"instance {name}")
        where = f"instance {name} of {cell_name}"
        if cell_name not in cells:
            raise MappingError(f"{where}: the cell is not in the library")
        cell = cells[cell_name]
        unknown = [pin for pin in connections if pin not in cell.pins]
        missing = [pin for pin in cell.pins if pin not in connections]
        if unknown or missing:
            raise MappingError(f"{where}: pins {unknown or missing} are {'not in the cell' if unknown else 'not connected'}")
        nets = {}
        for pin, bits in connections.items():
            direction = cell.pins[pin].direction
            if direction not in ("input", "output"):
                raise MappingError(f"{where}: pin {pin} is {direction}, which cannot be placed")
            bits = _vector(bits, f"{where}, pin {pin}")
            if not bits and direction == "output":
                nets[pin] = None
                continue
            if len(bits) != 1:
                raise MappingError(f"{where}: pin {pin} connects {len(bits)} bits")
            nets[pin] = net(bits[0], f"{where}: pin {pin}")
            if direction == "output":
                if nets[pin] in (HIGH, LOW):
                    raise MappingError(f"{where}: output {pin} is tied to {nets[pin]}")
                if nets[pin] in drivers:
                    other, other_pin = drivers[nets[pin]]
                    raise MappingError(f"{where}: output {pin} drives {nets[pin]}, which "
                                       f"{'port' if other is None else other} {other_pin} drives too")
                drivers[nets[pin]] = (name, pin)
        placed.append(Placed(cell_name, name, nets))

    # every input pin and output port driven
    for item in placed:
        for pin, node in item.nets.items():
            if cells[item.cell].pins[pin].direction == "input" and node not in (HIGH, LOW) and node not in drivers:
                raise MappingError(f"instance {item.name} of {item.cell}: input {pin} is on {node}, which nothing drives")
    for name, node in port_nets.items():
        if directions[name] == "output" and node not in drivers:
            raise MappingError(f"netlist output {name} is "
                               + (f"tied to {node}" if node in (HIGH, LOW) else f"on {node}, which nothing drives"))
    return Wiring(port_nets, directions, tuple(placed), drivers)


# tools

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise MappingError(f"{name} is not on the PATH, so the mapping check cannot run")
    return path


def _plain(path):
    # paths go into Yosys and Tcl scripts unquoted
    text = str(path)
    if re.search(r"[\s\"'{}\[\]$;\\]", text):
        raise MappingError(f"path {text} holds a character the tool scripts cannot take")
    return text


def _run(command, folder, log):
    (folder / "command.txt").write_text(shlex.join(command) + "\n")
    try:
        process = subprocess.run(
            command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
            errors="replace", timeout=TOOL_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MappingError(f"{command[0]} took more than {TOOL_TIMEOUT_S} s in {folder}") from None
    (folder / "stdout.txt").write_text(process.stdout)
    (folder / "stderr.txt").write_text(process.stderr)
    lines = process.stdout.splitlines() + process.stderr.splitlines()
    if log is not None and (folder / log).is_file():
        lines += (folder / log).read_text(errors="replace").splitlines()
    problems = list(dict.fromkeys(line.strip() for line in lines if TOOL_PROBLEM.search(line)))
    if problems:
        raise MappingError(f"{Path(command[0]).name} in {folder} reported:\n" + "\n".join("    " + line for line in problems))
    if process.returncode != 0:
        raise MappingError(f"{Path(command[0]).name} in {folder} exited with code {process.returncode}")
    return process.stdout


def path_reports(text: str, error=MappingError) -> list[list[tuple[int, str]]]:
    """report_checks output split at each Startpoint line, as (line number, line); a line before the first fails."""
    reports, current = [], None
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("Startpoint:"):
            current = []
            reports.append(current)
        if current is None:
            if line.strip():
                raise error(f"OpenSTA line {number} comes before any path report: {line.strip()}")
            continue
        current.append((number, line))
    return reports


def _folder(root, prefix):
    root = Path(root) if root is not None else ROOT / "build" / "mapping"
    root.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{prefix}-", dir=root)).resolve()


def synthesize(liberty, design=DESIGN, top=TOP, root=None, inverter_first=False,
               flip_flops: bool = True) -> tuple[Path, dict[str, int]]:
    """Map a design onto a library with Yosys, and give the Verilog netlist, with the same netlist
    as JSON beside it, and its cell counts.

    ABC is left out because on a three-cell library it stops with an error
    (sky130A) or warns (ihp-sg13g2) in Yosys 0.69. The gates left after synth
    are put onto the library's inverter and buffer by techmap instead. With
    inverter_first, techmap runs before dfflibmap as well as after it.
    """
    liberty = Path(liberty).resolve()
    cells = read_cells(liberty)
    map_text = techmap_verilog(cells, _display(liberty))
    folder = _folder(root, "yosys")
    (folder / "techmap.v").write_text(map_text)

    # read_liberty -lib gives Yosys the port directions of the library cells.
    # Without them check takes every net that a library cell drives as
    # undriven, and opt_clean keeps every library instance. The latter matters
    # on sg13g2_dfrbp_1, where dfflibmap moves the loads of the counter's
    # inverter onto Q_N and leaves the inverter driving nothing.
    # dfflibmap stops on a library without a flip-flop, so there any flip-flop of the design is
    # left unmapped and fails the check below
    steps = [f"dfflibmap -liberty {_plain(liberty)}"] if any(cell.flip_flop for cell in cells.values()) else []
    steps.append("techmap -map techmap.v")
    # Once the inverter is a library cell, dfflibmap cannot fold it into Q_N, and the
    # netlist keeps a path through it. The techmap after dfflibmap still maps any
    # inverter that dfflibmap adds.
    if inverter_first:
        steps.insert(0, "techmap -map techmap.v")
    script = [
        # -icells takes the $_NOT_ and $_BUF_ instances of the chain as Yosys's own gates
        f"read_verilog -icells {_plain(Path(design).resolve())}",
        f"read_liberty -lib {_plain(liberty)}",
        f"synth -top {top} -noabc",
        *steps,
        "opt_clean",
        "check -mapped -assert",
        f"write_verilog -noattr -noexpr {top}_mapped.v",
        # write_verilog gives the instances Yosys named, such as $auto$ff.cc:337:slice$76,
        # short names like _1_, which OpenSTA then reports. The JSON is written from the
        # Verilog read back, so that it names every instance and net as OpenSTA does.
        "design -reset",
        f"read_liberty -lib {_plain(liberty)}",
        f"read_verilog {top}_mapped.v",
        f"write_json {top}_mapped.json",
    ]
    (folder / f"{top}.ys").write_text("\n".join(script) + "\n")
    _run([_tool("yosys"), "-q", "-l", "yosys.log", "-s", f"{top}.ys"], folder, "yosys.log")

    netlist = folder / f"{top}_mapped.v"
    for path in (netlist, netlist.with_suffix(".json")):
        if not path.is_file():
            raise MappingError(f"yosys in {folder} wrote no {path.name}")
    return netlist, check_netlist(netlist.read_text(), cells, top, flip_flops)


REPORT_FIELDS = {
    "startpoint": re.compile(r"^Startpoint:\s*(\S+)", re.M),
    "endpoint": re.compile(r"^Endpoint:\s*(\S+)", re.M),
    "slack": re.compile(r"^\s*(-?\d+\.\d+)\s+slack (\((?:MET|VIOLATED)\))\s*$", re.M),
}
# a path shows its arrival once in the path and once, negated, in the slack sum
ARRIVAL = re.compile(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", re.M)


def read_report(text: str) -> dict[str, str]:
    """Start, end, arrival and slack of the one path of a report_checks, as text."""
    found = {}
    for key, pattern in REPORT_FIELDS.items():
        matches = pattern.findall(text)
        if len(matches) != 1:
            raise MappingError(f"OpenSTA report has {len(matches)} {key} lines, expected one path:\n{text}")
        found[key] = " ".join(matches[0]) if isinstance(matches[0], tuple) else matches[0]
    arrivals = ARRIVAL.findall(text)
    if len(arrivals) != 2 or float(arrivals[0]) != -float(arrivals[1]):
        raise MappingError(f"OpenSTA report has arrival lines {arrivals}, expected one path:\n{text}")
    found["arrival"] = arrivals[0]

    # A 4-bit counter on our cells needs far less than the 10 ns period, so a
    # violation points at a broken library, such as a wrong time unit.
    if found["slack"].endswith("(VIOLATED)"):
        raise MappingError(f"OpenSTA path {found['startpoint']} to {found['endpoint']} violates: {found['slack']}")
    return found


def time_netlist(liberty, netlist, script=STA_SCRIPT, root=None) -> tuple[Path, dict[str, str]]:
    """Time a mapped netlist with OpenSTA, and give its folder and the worst path's fields."""
    folder = _folder(root, "sta")
    (folder / "run.tcl").write_text(
        f"set liberty {_plain(Path(liberty).resolve())}\n"
        f"set netlist {_plain(Path(netlist).resolve())}\n"
        f"source {_plain(Path(script).resolve())}\n")
    stdout = _run([_tool("sta"), "-no_init", "-no_splash", "-threads", "1", "-exit", "run.tcl"], folder, None)
    return folder, read_report(stdout)


@dataclass(frozen=True)
class Mapping:
    liberty: Path
    cells: dict[str, int]
    flip_flops: int
    startpoint: str
    endpoint: str
    arrival: str
    slack: str
    yosys_folder: Path
    sta_folder: Path


def map_any(liberty, root=None) -> Mapping:
    """The counter onto a library with a flip-flop, the chain onto one without."""
    if any(cell.flip_flop for cell in read_cells(liberty).values()):
        return map_design(liberty, root=root)
    return map_design(liberty, CHAIN_DESIGN, CHAIN_TOP, CHAIN_SCRIPT, root, flip_flops=False)


def map_design(liberty, design=DESIGN, top=TOP, script=STA_SCRIPT, root=None, flip_flops: bool = True) -> Mapping:
    """Map the counter onto a library with Yosys and time it with OpenSTA. Any tool warning fails."""
    cells = read_cells(liberty)
    netlist, counts = synthesize(liberty, design, top, root, flip_flops=flip_flops)
    folder, report = time_netlist(liberty, netlist, script, root)
    return Mapping(
        liberty=Path(liberty),
        cells=counts,
        flip_flops=sum(count for name, count in counts.items() if cells[name].flip_flop),
        yosys_folder=netlist.parent,
        sta_folder=folder,
        **report,
    )
