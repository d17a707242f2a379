"""Parallel devices of a Magic extraction merged into the schematic's instances.

python3 -m bolsterclamp.merge EXTRACTED SCHEMATIC OUT
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

DIODE = re.compile(r"sky130_fd_pr__diode_\w+$")
MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
PARAMETER = re.compile(r"(\w+)=(\S+)")

# diodes add their area and perimeter; fingers keep their own size and become m copies of the
# average finger, since one device thousands of um wide would leave the kit's model bins
DIODE_SUMS = ("area", "perim")
MOS_SIZE = ("w", "l")
MOS_AVERAGES = ("ad", "as", "pd", "ps")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number, with its scale suffix if it has one (Magic writes 1.01k)."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"{text} is not a number")
    number, suffix = match.groups()
    return float(number) * SCALE[suffix.lower()] if suffix else float(number)


def kind(model):
    if DIODE.match(model):
        return "diode"
    if MOS.match(model):
        return "mos"
    return None


def parse_device(line):
    """An X line of a kit device: name, nodes, model and parameters."""
    positional = [word for word in line.split() if "=" not in word]
    name, *nodes, model = positional
    return name, tuple(nodes), model, dict(PARAMETER.findall(line))


def subckt(path):
    """The first subcircuit of a netlist: its header, mergeable devices and other lines."""
    header, devices, others = None, [], []
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            header = stripped
        elif lowered.startswith(".ends"):
            break
        elif header and stripped and not stripped.startswith("*"):
            if lowered.startswith("x") and kind(parse_device(stripped)[2]):
                devices.append(parse_device(stripped))
            else:
                others.append(stripped)
    if header is None:
        raise MergeError(f"{path}: no subcircuit")
    return header, devices, others


def terminals(model, nodes):
    """Nodes with a transistor's drain and source in one order, since Magic names them finger by finger."""
    if kind(model) == "mos":
        drain, gate, source, bulk = nodes
        return (*sorted((drain, source)), gate, bulk)
    return nodes


def group_key(device):
    _, nodes, model, parameters = device
    size = tuple(value(parameters[key]) for key in MOS_SIZE) if kind(model) == "mos" else ()
    return model, terminals(model, nodes), size


def oriented_junctions(member, drain):
    """A finger's junction areas and perimeters with its drain on the schematic's drain net."""
    parameters = {key: value(member[3][key]) for key in MOS_AVERAGES}
    if member[1][0] == drain:
        return parameters
    return {"ad": parameters["as"], "as": parameters["ad"], "pd": parameters["ps"], "ps": parameters["pd"]}


def merged_line(name, nodes, members):
    model = members[0][2]
    if kind(model) == "diode":
        totals = {key: sum(value(member[3][key]) for member in members) for key in DIODE_SUMS}
        values = " ".join(f"{key}={value:g}" for key, value in totals.items())
    else:
        first = members[0][3]
        oriented = [oriented_junctions(member, nodes[0]) for member in members]
        means = {key: sum(junctions[key] for junctions in oriented) / len(members) for key in MOS_AVERAGES}
        values = " ".join([*(f"{key}={first[key]}" for key in MOS_SIZE),
                           *(f"{key}={value:.6g}" for key, value in means.items()), f"m={len(members)}"])
    return f"{name} {' '.join(nodes)} {model} {values}"


def merge(extracted, schematic):
    header, devices, others = subckt(extracted)
    _, targets, _ = subckt(schematic)

    groups = defaultdict(list)
    for device in devices:
        groups[group_key(device)].append(device)

    names = {}
    for name, nodes, model, _ in targets:
        names.setdefault((model, terminals(model, nodes)), []).append((name, nodes))
    used = set()
    merged, notes = [], []
    for key, members in groups.items():
        model, nodes, _ = key
        candidates = [target for target in names.get((model, nodes), []) if target[0] not in used]
        if not candidates:
            raise MergeError(f"{extracted}: {len(members)} {model} on {' '.join(nodes)} match no schematic instance")
        name, schematic_nodes = candidates[0]
        used.add(name)
        merged.append(merged_line(name, schematic_nodes, members))
        notes.append(f"* {name}: {len(members)} {model} merged ({', '.join(member[0] for member in members)})")

    missing = [name for name, _, _, _ in targets if name not in used]
    if missing:
        raise MergeError(f"{extracted}: no extracted device for {', '.join(missing)} of {schematic}")
    return [header, *notes, *merged, *others, f".ends {header.split()[1]}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bolsterclamp.merge")
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("out")
    arguments = parser.parse_args(argv)
    try:
        lines = merge(arguments.extracted, arguments.schematic)
    except (MergeError, OSError, KeyError, ValueError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    text = [f"* generated by python3 -m bolsterclamp.merge from {arguments.extracted}: parallel devices of one",
            "* model, size and set of nodes merged into the schematic's instance, wiring capacitance kept", *lines]
    Path(arguments.out).write_text("\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
