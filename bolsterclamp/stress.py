"""Terminal voltage stress on every kit transistor of a bench netlist."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .measure import window
from .rawfile import RawFileError

KIT_PREFIX = "sky130_fd_pr__"
KIT_MOS = re.compile(r"sky130_fd_pr__(esd_)?[np]fet_\w+$")
GROUND = ("0", "gnd")
INCLUDE = re.compile(r"\.inc(?:lude)?\s+(['\"]?)(.+?)\1\s*$", re.IGNORECASE)
INLINE_COMMENT = re.compile(r"(^\$|\s\$|;).*")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    path: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class _Card:
    text: str
    origin: str


@dataclass
class _Element:
    name: str
    nodes: list
    model: str
    origin: str


@dataclass
class _Subckt:
    name: str
    ports: list
    elements: list
    origin: str


def mos_instances(run_folder, project_root):
    run_folder = Path(run_folder)
    project_root = Path(project_root)
    deck = run_folder / "run.sp"
    if not deck.is_file():
        raise NetlistError(f"{deck}: deck not found")

    cards = _read_cards(deck, run_folder, project_root, title=True, stack=())
    subckts, top, global_nets = _structure(cards)
    devices = []
    _expand(top, "", {}, subckts, global_nets, devices, stack=())
    if not devices:
        raise NetlistError(f"{deck}: no MOS instance anywhere in the netlist")
    return devices


def max_stress(waveforms, instances, start=None, stop=None):
    if not instances:
        raise NetlistError("no MOS instances to check")

    times, _ = window(waveforms.time, waveforms.time, start, stop)
    voltages = {"0": np.zeros_like(times)}

    def voltage(node, device):
        if node not in voltages:
            try:
                trace = waveforms[f"v({node})"]
            except RawFileError as error:
                raise RawFileError(f"{error} (node {node} of {device.path})") from None
            voltages[node] = window(waveforms.time, trace, start, stop)[1]
        return voltages[node]

    worst = None
    for device in instances:
        drain = voltage(device.drain, device)
        gate = voltage(device.gate, device)
        source = voltage(device.source, device)
        for kind, high, low in (("vgs", gate, source), ("vgd", gate, drain), ("vds", drain, source)):
            value = float(np.max(np.abs(high - low)))
            if worst is None or value > worst[0]:
                worst = (value, device.path, kind)
    return worst


def _resolve(name, including_folder, run_folder, project_root, origin):
    path = Path(name)
    if path.is_absolute():
        candidates = [path]
    else:
        candidates = [including_folder / path, run_folder / path, project_root / path]
    for candidate in candidates:
        if candidate.is_file():
            return candidate.resolve()
    raise NetlistError(f"{origin}: include {name} not found")


def _read_cards(path, run_folder, project_root, title, stack):
    resolved = path.resolve()
    if resolved in stack:
        raise NetlistError(f"{path}: included from itself")

    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: unreadable ({error})") from error
    cards = []
    in_control = False
    for number, line in enumerate(lines, start=1):
        origin = f"{path}:{number}"
        if title and number == 1:
            continue

        stripped = INLINE_COMMENT.sub("", line).strip()
        lowered = stripped.lower()
        if in_control:
            if lowered.startswith(".endc"):
                in_control = False
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered == ".end" or lowered.startswith(".end "):
            break

        if stripped.startswith("+"):
            if not cards:
                raise NetlistError(f"{origin}: continuation line with nothing to continue")
            cards[-1].text += " " + stripped[1:]
        else:
            cards.append(_Card(stripped, origin))

    if in_control:
        raise NetlistError(f"{path}: .control block never closed")

    # includes
    expanded = []
    for card in cards:
        if not card.text.lower().startswith(".inc"):
            expanded.append(card)
            continue
        match = INCLUDE.match(card.text)
        if not match:
            raise NetlistError(f"{card.origin}: cannot parse {card.text!r}")
        target = _resolve(match.group(2), path.parent, run_folder, project_root, card.origin)
        expanded.extend(_read_cards(target, run_folder, project_root, False, stack + (resolved,)))
    return expanded


def _tokens(text):
    return re.sub(r"\s*=\s*", "=", text.lower()).split()


def _positional(tokens):
    for index, token in enumerate(tokens):
        if "=" in token or token == "params:":
            return tokens[:index]
    return tokens


def _structure(cards):
    subckts = {}
    top = []
    global_nets = set()
    current = None

    for card in cards:
        tokens = _tokens(card.text)
        head = tokens[0]

        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"{card.origin}: nested .subckt inside {current.name}")
            words = _positional(tokens)
            if len(words) < 2:
                raise NetlistError(f"{card.origin}: .subckt without a name")
            current = _Subckt(words[1], words[2:], [], card.origin)
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"{card.origin}: .ends outside a subcircuit")
            # kit cells are leaves, and kit libraries define some of them more than once
            if current.name.startswith(KIT_PREFIX):
                current = None
                continue
            if current.name in subckts:
                raise NetlistError(f"{current.origin}: subcircuit {current.name} defined twice")
            subckts[current.name] = current
            current = None
        elif head == ".global":
            global_nets.update(tokens[1:])
        elif head.startswith("."):
            continue
        elif head[0] in "xm":
            words = _positional(tokens)
            if len(words) < 3:
                raise NetlistError(f"{card.origin}: cannot parse instance {card.text!r}")
            element = _Element(words[0], words[1:-1], words[-1], card.origin)
            (top if current is None else current.elements).append(element)
        elif not head[0].isalpha():
            raise NetlistError(f"{card.origin}: cannot parse {card.text!r}")

    if current is not None:
        raise NetlistError(f"{current.origin}: subcircuit {current.name} has no .ends")
    return subckts, top, global_nets


def _expand(elements, prefix, ports, subckts, global_nets, devices, stack):
    def net(node):
        if node in GROUND:
            return "0"
        if node in ports:
            return ports[node]
        if node in global_nets or not prefix:
            return node
        return prefix + node

    for element in elements:
        path = prefix + element.name
        nodes = [net(node) for node in element.nodes]

        if element.name.startswith("m") or KIT_MOS.match(element.model):
            if len(nodes) != 4:
                raise NetlistError(f"{element.origin}: {path} has {len(nodes)} nodes, a MOS takes 4")
            devices.append(Mos(path, element.model, *nodes))
            continue
        if element.model.startswith(KIT_PREFIX):
            continue

        subckt = subckts.get(element.model)
        if subckt is None:
            raise NetlistError(f"{element.origin}: {path} uses undefined subcircuit {element.model}")
        if len(nodes) != len(subckt.ports):
            raise NetlistError(
                f"{element.origin}: {path} connects {len(nodes)} nodes, {subckt.name} has {len(subckt.ports)} ports")
        if subckt.name in stack:
            raise NetlistError(f"{element.origin}: {subckt.name} instantiates itself")

        inner = dict(zip(subckt.ports, nodes))
        _expand(subckt.elements, path + ".", inner, subckts, global_nets, devices, stack + (subckt.name,))
