"""Transistor count of a SPICE hierarchy, for the simulation-cost budget."""

import re
from pathlib import Path

TRANSISTORS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.I)


def _cards(text):
    """Lines with continuations joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not cards:
                raise ValueError("a continuation line opens the netlist")
            cards[-1] += " " + stripped[1:]
        else:
            cards.append(stripped)
    return cards


def subcircuits(texts):
    """{name: [instantiated subcircuit or device model, ...]} of every .subckt in the texts."""
    found = {}
    current = None
    for text in texts:
        for card in _cards(text):
            words = card.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise ValueError(f"subcircuit {current} is not closed before {words[1]}")
                current = words[1].lower()
                found[current] = []
            elif keyword == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                current = None
            elif current is not None and keyword[0] == "x":
                names = [word for word in words[1:] if "=" not in word]
                if not names:
                    raise ValueError(f"instance {words[0]} names no subcircuit")
                found[current].append(names[-1].lower())
        if current is not None:
            raise ValueError(f"subcircuit {current} is not closed")
    return found


def count_transistors(texts, top):
    """MOS transistors under subcircuit top, each placement counted once
    (an instance multiplier scales a device, it adds no equations)."""
    circuits = subcircuits(texts)

    def count(name, trail):
        if name not in circuits:
            raise ValueError(f"subcircuit {name} is not defined")
        if name in trail:
            raise ValueError(f"subcircuit {name} instantiates itself")
        total = 0
        for child in circuits[name]:
            if TRANSISTORS.match(child):
                total += 1
            elif child in circuits:
                total += count(child, trail + (name,))
            elif not child.startswith("cap_") and not child.startswith("rppd") and not child.startswith("rhigh"):
                raise ValueError(f"{name} instantiates {child}, which is neither defined nor a kit device")
        return total

    return count(top.lower(), ())


def count_files(paths, top):
    return count_transistors([Path(path).read_text() for path in paths], top)
