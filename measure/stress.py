"""Voltage stress on the thin-oxide devices of a flattened SPICE deck."""

import re
from pathlib import Path

import numpy as np

THIN_OXIDE = re.compile(r"^sg13_lv_(n|p)mos$")
KIT_PASSIVES = ("cap_", "rppd", "rhigh", "rsil")
GROUND = "0"

# drain, gate, source of the kit's four-terminal MOS subcircuits
PAIRS = (("gs", 1, 2), ("gd", 1, 0), ("ds", 0, 2))


def _cards(path, seen=()):
    """Lines of a deck and the files it includes, continuations joined,
    comments and control blocks dropped. Model libraries (.lib) are skipped."""
    path = Path(path)
    if path in seen:
        raise ValueError(f"{path} includes itself")
    cards = []
    in_control = False
    for line in path.read_text().splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if in_control:
            in_control = lower != ".endc"
            continue
        if not stripped or stripped.startswith("*"):
            continue
        if lower == ".control":
            in_control = True
        elif stripped.startswith("+"):
            if not cards:
                raise ValueError(f"a continuation line opens {path}")
            cards[-1] += " " + stripped[1:]
        elif lower.startswith(".include") or lower.startswith(".inc "):
            name = stripped.split(None, 1)[1].strip().strip("\"'")
            included = Path(name) if Path(name).is_absolute() else path.parent / name
            cards += _cards(included, seen + (path,))
        else:
            cards.append(stripped)
    return cards


def _words(card):
    """Node and subcircuit names of a card, parameters dropped."""
    card = re.sub(r"\{[^}]*\}", "{}", card.split(";")[0])
    card = re.sub(r"\s*=\s*", "=", card)
    return [word.lower() for word in card.split() if "=" not in word and word.lower() != "params:"]


def parse(path):
    """(subcircuits, top) of a deck: subcircuits maps a name to (ports,
    instances) and top holds the deck's own instances, each instance as
    (name, nodes, subcircuit or model)."""
    subcircuits = {}
    top = []
    current = None
    for card in _cards(path):
        words = _words(card)
        if not words:
            continue
        keyword = words[0]
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current} is not closed before {words[1]}")
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif keyword[0] == "x":
            if len(words) < 3:
                raise ValueError(f"instance {words[0]} has no nodes or no subcircuit")
            instance = (words[0], words[1:-1], words[-1])
            (subcircuits[current][1] if current is not None else top).append(instance)
    if current is not None:
        raise ValueError(f"subcircuit {current} is not closed")
    return subcircuits, top


def devices(path, cells):
    """Thin-oxide devices under the deck's instances of the given cells, as
    (instance path, model, drain net, gate net, source net) with nets named
    as ngspice names them (xs1.xs.xsc2p.bottom, or vdd at the top)."""
    subcircuits, top = parse(path)
    found = []

    def walk(name, prefix, nets, trail):
        if name in trail:
            raise ValueError(f"subcircuit {name} instantiates itself")
        ports, instances = subcircuits[name]

        def net(node):
            if node == GROUND:
                return GROUND
            return nets.get(node, f"{prefix}.{node}")

        for instance, nodes, child in instances:
            place = f"{prefix}.{instance}"
            if THIN_OXIDE.match(child):
                if len(nodes) != 4:
                    raise ValueError(f"{place} has {len(nodes)} nodes, not four")
                found.append((place, child) + tuple(net(node) for node in nodes[:3]))
            elif child in subcircuits:
                child_ports = subcircuits[child][0]
                if len(child_ports) != len(nodes):
                    raise ValueError(f"{place} has {len(nodes)} nodes, {child} has {len(child_ports)} ports")
                walk(child, place, dict(zip(child_ports, map(net, nodes))), trail + (name,))
            elif not child.startswith(KIT_PASSIVES) and not child.startswith("sg13_hv_"):
                raise ValueError(f"{place} instantiates {child}, which is neither defined nor a kit device")

    cells = [cell.lower() for cell in cells]
    for cell in cells:
        placed = [(instance, nodes) for instance, nodes, child in top if child == cell]
        if not placed:
            raise ValueError(f"the deck places no {cell}")
        for instance, nodes in placed:
            ports = subcircuits[cell][0]
            if len(ports) != len(nodes):
                raise ValueError(f"{instance} has {len(nodes)} nodes, {cell} has {len(ports)} ports")
            walk(cell, instance, dict(zip(ports, nodes)), ())
    if not found:
        raise ValueError(f"no thin-oxide device under {', '.join(cells)}")
    return found


def worst(found, voltage, time, start):
    """Stress of every device from start on, worst first, as (volts, instance
    path, pair, time). voltage(net) is the net's waveform on time."""
    keep = time >= start
    if keep.sum() < 2:
        raise ValueError(f"fewer than two timepoints after {start:g} s")
    waves = {}

    def wave(net):
        if net not in waves:
            waves[net] = np.zeros(keep.sum()) if net == GROUND else np.asarray(voltage(net))[keep]
        return waves[net]

    stress = []
    for place, _model, *nets in found:
        for pair, first, second in PAIRS:
            across = np.abs(wave(nets[first]) - wave(nets[second]))
            peak = int(np.argmax(across))
            stress.append((float(across[peak]), place, pair, float(time[keep][peak])))
    stress.sort(key=lambda entry: -entry[0])
    return stress
