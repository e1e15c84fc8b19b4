"""The core's units as the simulated netlist has them, schematic or extracted."""

from collections import defaultdict
from dataclasses import dataclass, field
import re

import numpy as np

# named nets of pea_core, the same in the schematic and in the drawn core's labels
TERMINALS = ("a", "b", "c", "top", "vbg", "vss")
STRINGS = {("a", "top"): "r1a", ("b", "top"): "r1b", ("b", "c"): "r2", ("top", "vbg"): "ra", ("top", "vss"): "rb"}


@dataclass
class Device:
    name: str
    nodes: list
    kind: str
    params: dict


@dataclass
class Network:
    """Resistor units between two nets, in any series and parallel arrangement."""
    ends: tuple
    units: list = field(default_factory=list)

    def geometries(self):
        return sorted({geometry for _, _, geometry in self.units})

    def count(self):
        return len(self.units)

    def resistance(self, unit_ohms):
        """Resistance between the ends, with unit_ohms[geometry] for each unit."""
        high, low = self.ends
        inner = sorted({node for first, second, _ in self.units for node in (first, second)} - {high, low})
        index = {node: k for k, node in enumerate(inner)}
        fixed = {high: 1.0, low: 0.0}

        # nodal equations with the ends held at 1 V and 0 V
        matrix = np.zeros((len(inner), len(inner)))
        drive = np.zeros(len(inner))
        for first, second, geometry in self.units:
            g = 1.0 / unit_ohms[geometry]
            for one, other in ((first, second), (second, first)):
                if one in index:
                    matrix[index[one], index[one]] += g
                    if other in index:
                        matrix[index[one], index[other]] -= g
                    else:
                        drive[index[one]] += g * fixed[other]
        volts = dict(fixed)
        if inner:
            volts.update(zip(inner, np.linalg.solve(matrix, drive)))

        current = sum((1.0 - volts[second if first == high else first]) / unit_ohms[geometry]
                      for first, second, geometry in self.units if high in (first, second))
        if current <= 0:
            raise ValueError(f"no path between {high} and {low}")
        return 1.0 / current


@dataclass
class Core:
    q1_units: int
    q2_units: int
    strings: dict
    pair: dict

    def geometries(self):
        return sorted({g for network in self.strings.values() for g in network.geometries()})


def subcircuit(text, name):
    """Device lines of one .subckt, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    lines = iter(joined.splitlines())
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            break
    else:
        raise ValueError(f"no subcircuit {name} in the netlist")
    devices = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            return devices
        if words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        devices.append(Device(words[0].lower(), [node.lower() for node in positional[:-1]],
                              positional[-1].lower(), params))
    raise ValueError(f"subcircuit {name} has no .ends")


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number such as 9.8u, 0.117m or 1e-6."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def geometry(device):
    """Width and length in um, rounded to the grid."""
    try:
        return (round(number(device.params["w"]) * 1e6, 3), round(number(device.params["l"]) * 1e6, 3))
    except KeyError:
        raise ValueError(f"{device.name}: no w or l") from None


def read_core(text, name="pea_core"):
    devices = subcircuit(text, name)

    # npn units on Q1 (a) and Q2 (c)
    units = defaultdict(int)
    for device in devices:
        if device.kind == "npn13g2":
            collector, base, emitter = device.nodes[:3]
            if collector == base and emitter == "vss" and collector != "vss":
                units[collector] += 1
    q1_units, q2_units = units.get("a", 0), units.get("c", 0)
    if not q1_units or not q2_units:
        raise ValueError(f"{name}: no diode-connected npn13G2 units on a or on c")
    stray = sorted(set(units) - {"a", "c"})
    if stray:
        raise ValueError(f"{name}: npn units on {', '.join(stray)} as well, which the core's equations do not have")

    # resistor strings between the named nets
    resistors = [device for device in devices if device.kind == "rppd" and device.nodes[0] != device.nodes[1]]
    groups = _connected(resistors)
    strings = {}
    for group in groups:
        ends = tuple(sorted({node for device in group for node in device.nodes[:2] if node in TERMINALS}))
        if ends == ("vss",) or len(ends) < 2:
            continue
        if len(ends) > 2 or ends not in STRINGS:
            raise ValueError(f"{name}: resistor units join {', '.join(ends)}, which is no string of the core")
        label = STRINGS[ends]
        network = strings.setdefault(label, Network(ends))
        network.units += [(device.nodes[0], device.nodes[1], geometry(device)) for device in group]
    missing = sorted(set(STRINGS.values()) - set(strings))
    if missing:
        raise ValueError(f"{name}: no resistor string {', '.join(missing)}")

    # input pair fingers, by gate
    pair = defaultdict(list)
    for device in devices:
        if device.kind == "sg13_hv_pmos" and device.nodes[1] in ("a", "b") and device.nodes[0] != device.nodes[2]:
            pair[device.nodes[1]].append(geometry(device))
    if not pair["a"] or not pair["b"]:
        raise ValueError(f"{name}: no input pair fingers on a and b")
    return Core(q1_units, q2_units, strings, dict(pair))


def _connected(resistors):
    """Groups of units joined through nets other than the named ones."""
    by_node = defaultdict(list)
    for k, device in enumerate(resistors):
        for node in device.nodes[:2]:
            if node not in TERMINALS:
                by_node[node].append(k)
    seen, groups = set(), []
    for start in range(len(resistors)):
        if start in seen:
            continue
        stack, group = [start], []
        seen.add(start)
        while stack:
            k = stack.pop()
            group.append(resistors[k])
            for node in resistors[k].nodes[:2]:
                for other in by_node.get(node, []):
                    if other not in seen:
                        seen.add(other)
                        stack.append(other)
        groups.append(group)
    return groups
