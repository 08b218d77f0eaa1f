"""A group of identical cells as one subcircuit, flattened to the kit's devices and multiplied."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from enaquil.fingers import NetlistError, logical_lines, spice_number

COMMAND = "python3 -m enaquil.group"

# Kit subcircuits and their node counts. Each holds one device, or elements that m on the call scales
# together, so an instance with m is that many devices in parallel (tests/test_group.py holds each one
# against separate instances in ngspice). The HBTs, varactor and RF capacitor stay out, because their
# inner elements carry their own m or a thermal network, and the antenna diodes, because gmin does
# not scale with m and their reverse current is only about 100 times gmin's.
KIT_DEVICES = {
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
    "sg13_hv_nmos": 4,
    "sg13_hv_pmos": 4,
    "cap_cmim": 2,
    "rppd": 3,
    "rhigh": 3,
    "rsil": 3,
}

INLINE_COMMENT = re.compile(r";.*|(?:^|\s)\$(?:\s.*)?$")
EQUALS = re.compile(r"\s*=\s*")
GROUP_NAME = re.compile(r"[A-Za-z_]\w*")


class GroupError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    source: Path
    body: list = field(default_factory=list)


def clean_lines(text):
    kept = []
    for line in text.splitlines():
        line = INLINE_COMMENT.sub("", line).strip()
        if line and not line.startswith("*"):
            kept.append(EQUALS.sub("=", line))
    return logical_lines("\n".join(kept))


def split_words(words, where):
    """Nodes (and cell name) and the name=value parameters that follow them."""
    positional, parameters = [], {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals:
            if parameters:
                raise GroupError(f"{where}: {word!r} follows the parameters")
            positional.append(word)
        elif not key or not value:
            raise GroupError(f"{where}: garbled parameter {word!r}")
        elif "{" in value or "'" in value:
            raise GroupError(f"{where}: the expression {word!r} can't be flattened")
        elif key.lower() in parameters:
            raise GroupError(f"{where}: {key} is given twice")
        else:
            parameters[key.lower()] = (key, value)
    return positional, parameters


def read_cells(sources):
    """Every subcircuit of the sources by its lower-case name, the first source's where names repeat."""
    cells = {}
    for source in map(Path, sources):
        if not source.is_file():
            raise GroupError(f"{source} is missing")
        defined = {}
        cell = None
        for line in clean_lines(source.read_text(errors="replace")):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if cell is not None:
                    raise GroupError(f"{source}: .subckt inside .subckt {cell.name}")
                header = []
                for word in words[1:]:
                    if "=" in word or "{" in word or word.lower() == "params:":
                        break
                    header.append(word)
                if not header:
                    raise GroupError(f"{source}: .subckt without a name")
                cell = Cell(header[0], header[1:], source)
                if len({port.lower() for port in cell.ports}) != len(cell.ports):
                    raise GroupError(f"{source}: .subckt {cell.name} names a port twice")
            elif keyword == ".ends":
                if cell is None:
                    raise GroupError(f"{source}: .ends without .subckt")
                if len(words) > 1 and words[1].lower() != cell.name.lower():
                    raise GroupError(f"{source}: .subckt {cell.name} ends with .ends {words[1]}")
                key = cell.name.lower()
                if key in KIT_DEVICES:
                    raise GroupError(f"{source}: defines the kit device {cell.name}")
                # signoff's netlist repeats a standard cell that two blocks use, word for word
                first = defined.get(key)
                if first is not None and (first.ports, first.body) != (cell.ports, cell.body):
                    raise GroupError(f"{source}: defines {cell.name} twice, differently")
                defined[key] = cell
                cells.setdefault(key, cell)
                cell = None
            elif cell is not None:
                cell.body.append(line)
            elif keyword in (".include", ".inc", ".global"):
                raise GroupError(f"{source}: {keyword} is not followed, give its cells as a source")
        if cell is not None:
            raise GroupError(f"{source}: .subckt {cell.name} has no .ends")
    return cells


def number(text, where):
    try:
        value = spice_number(text)
    except NetlistError as error:
        raise GroupError(f"{where}: {error}") from None
    if value <= 0:
        raise GroupError(f"{where}: {text} must be positive")
    return value


def formatted(value):
    return f"{value:.15g}"


class Flattener:
    def __init__(self, cells):
        self.cells = cells
        self.lines = []
        self.nodes = {}
        self.node_names = set()
        self.element_names = set()

    def node(self, local, connections, path):
        if local == "0":
            return "0"
        key = local.lower()
        if key in connections:
            return connections[key]
        owner = (path, key)
        if owner not in self.nodes:
            name = path + local
            if name.lower() in self.node_names:
                raise GroupError(f"node {local} of {path[:-1] or 'the top cell'} would be {name}, which is taken")
            self.node_names.add(name.lower())
            self.nodes[owner] = name
        return self.nodes[owner]

    def element_name(self, local, path):
        name = local if not path else (path + local if local[0].lower() == "x" else f"{local[0]}.{path}{local}")
        if name.lower() in self.element_names:
            raise GroupError(f"element {name} appears twice")
        self.element_names.add(name.lower())
        return name

    def expand(self, cell, connections, path, factor, callers):
        for line in cell.body:
            where = f"{cell.name} in {cell.source}: {line}"
            words = line.split()
            kind = words[0][0].lower()
            if kind == "x":
                self.instance(words, where, connections, path, factor, callers + [cell.name.lower()])
            elif kind in "cr":
                self.passive(words, where, connections, path, factor)
            else:
                raise GroupError(f"{where}: only X, C and R elements can be flattened")

    def instance(self, words, where, connections, path, factor, callers):
        positional, parameters = split_words(words[1:], where)
        if len(positional) < 2:
            raise GroupError(f"{where}: an instance needs nodes and a cell")
        *nodes, target = positional
        own = number(parameters.pop("m", ("m", "1"))[1], where)
        key = target.lower()
        mapped = [self.node(node, connections, path) for node in nodes]

        if key in KIT_DEVICES:
            if len(nodes) != KIT_DEVICES[key]:
                raise GroupError(f"{where}: {target} takes {KIT_DEVICES[key]} nodes, not {len(nodes)}")
            kept = [f"{name}={value}" for name, value in parameters.values()]
            name = self.element_name(words[0], path)
            self.lines.append(" ".join([name, *mapped, target, *kept, f"m={formatted(factor * own)}"]))
            return

        child = self.cells.get(key)
        if child is None:
            raise GroupError(f"{where}: cell {target} not found")
        if key in callers:
            raise GroupError(f"{where}: cell {target} calls itself")
        if parameters:
            raise GroupError(f"{where}: a call of {target} may carry m only")
        if len(nodes) != len(child.ports):
            raise GroupError(f"{where}: {target} has {len(child.ports)} ports, the call gives {len(nodes)} nodes")
        inner = {port.lower(): node for port, node in zip(child.ports, mapped)}
        self.expand(child, inner, f"{path}{words[0]}.", factor * own, callers)

    def passive(self, words, where, connections, path, factor):
        positional, parameters = split_words(words[1:], where)
        own = number(parameters.pop("m", ("m", "1"))[1], where)
        if len(positional) != 3 or parameters:
            raise GroupError(f"{where}: a C or R element takes two nodes, a value and at most m")
        *nodes, value = positional
        value = number(value, where)
        value = value * factor * own if words[0][0].lower() == "c" else value / (factor * own)
        mapped = [self.node(node, connections, path) for node in nodes]
        self.lines.append(" ".join([self.element_name(words[0], path), *mapped, formatted(value)]))


def flatten(sources, cell, units, name):
    """Text of .subckt NAME: CELL flattened to kit devices, every device, capacitor and wire load times units."""
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise GroupError(f"units must be a whole number of at least 1, not {units!r}")
    if not GROUP_NAME.fullmatch(name):
        raise GroupError(f"{name!r} is not a subcircuit name")
    if isinstance(sources, (str, Path)):
        raise GroupError("sources must be a list of netlists")
    cells = read_cells(sources)
    top = cells.get(cell.lower())
    if top is None:
        raise GroupError(f"cell {cell} not found in {' '.join(map(str, sources))}")

    flattener = Flattener(cells)
    ports = {port.lower(): port for port in top.ports}
    flattener.node_names.update(ports)
    flattener.expand(top, ports, "", units, [])
    if not flattener.lines:
        raise GroupError(f"cell {cell} holds no element")

    header = f"* Generated by {COMMAND}: {units} x {top.name} from {' '.join(map(str, sources))}"
    return "\n".join([header, f".subckt {name} {' '.join(top.ports)}", *flattener.lines, f".ends {name}"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Write a group of cells as one flattened subcircuit.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--units", required=True, type=int)
    parser.add_argument("--name", required=True)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("sources", nargs="+")
    arguments = parser.parse_args(argv)
    try:
        text = flatten(arguments.sources, arguments.cell, arguments.units, arguments.name)
        arguments.out.write_text(text)
    except (GroupError, OSError) as error:
        print(f"group: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.out}: {text.count(chr(10)) - 3} elements of {arguments.units} x {arguments.cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
