"""Extracted netlist of the quantizer core with each transistor's fingers merged into one device.

Magic extracts every finger as a device of its own, which triples the core's device count and with it the
threshold bench's CPU time. Fingers on the same gate, bulk, source and drain nets with the same model and
length are one transistor drawn in pieces, so they become one device with their widths, finger counts and
junction areas added. Mismatch then draws once per merged device with the kit's area scaling, which has the
same spread as independent fingers. Every other line, the wiring capacitance among them, is kept as it is.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
COMMAND = "python3 -m enaquil.fingers EXTRACTED MERGED"


class NetlistError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value, suffix = match.groups()
    return float(value) * (SCALES[suffix.lower()] if suffix else 1.0)


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line, or None for any other line."""
    words = line.split()
    if not words or words[0][0].lower() != "x":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    if not nodes or nodes[-1] not in MOS_MODELS:
        return None
    if len(nodes) != 5:
        raise NetlistError(f"a MOS device needs four nets and a model: {line!r}")
    parameters = {}
    for word in words[1 + len(nodes) :]:
        key, equals, value = word.partition("=")
        if not equals or not value:
            raise NetlistError(f"garbled parameter {word!r} in {line!r}")
        parameters[key.lower()] = value
    if spice_number(parameters.get("m", "1")) != 1:
        raise NetlistError(f"a multiplier other than 1 is not merged: {line!r}")
    drain, gate, source, bulk, model = nodes
    return words[0], drain, gate, source, bulk, model, parameters


def merge_key(device):
    _, drain, gate, source, bulk, model, parameters = device
    kept = tuple(sorted((k, v) for k, v in parameters.items() if k not in SUMMED + ("ng",)))
    return model, gate, bulk, frozenset((drain, source)), kept


def merged_line(devices):
    name, drain, gate, source, bulk, model, parameters = devices[0]
    totals = dict.fromkeys(SUMMED, 0.0)
    fingers = 0
    for _, other_drain, _, _, _, _, other in devices:
        swapped = other_drain != drain
        for key in SUMMED:
            if key not in other:
                raise NetlistError(f"{name}: a finger has no {key}")
            totals[SWAPPED.get(key, key) if swapped else key] += spice_number(other[key])
        fingers += int(spice_number(other.get("ng", "1")))

    parameters = dict(parameters)
    for key, value in totals.items():
        parameters[key] = f"{value:.6g}"
    parameters["ng"] = str(fingers)
    words = [name, drain, gate, source, bulk, model] + [f"{key}={value}" for key, value in parameters.items()]
    return " ".join(words)


def merge(text):
    """The netlist with parallel fingers merged, and the device counts before and after."""
    lines = logical_lines(text)
    groups = {}
    order = []
    for index, line in enumerate(lines):
        device = parse_device(line)
        if device is None:
            order.append(("line", index))
            continue
        key = merge_key(device)
        if key not in groups:
            groups[key] = []
            order.append(("group", key))
        groups[key].append(device)

    output = []
    for kind, item in order:
        output.append(lines[item] if kind == "line" else merged_line(groups[item]))
    devices = sum(len(group) for group in groups.values())
    return "\n".join(output) + "\n", devices, len(groups)


def main(argv):
    if len(argv) != 3:
        print(f"usage: {COMMAND}", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    try:
        if not source.is_file():
            raise NetlistError(f"{source} is missing")
        text, before, after = merge(source.read_text())
    except NetlistError as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"fingers: {source} holds no MOS device", file=sys.stderr)
        return 1
    header = f"* {source.name} with parallel fingers merged by `{COMMAND}`\n"
    target.write_text(header + text)
    print(f"{before} MOS fingers merged into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
