#!/usr/bin/env python3
"""Netlist copies with the kit's mismatch left on in one group of devices only.

Each group gets build/mismatch_split/GROUP/ with every cell netlist, mm_ok=0 on every kit
device outside the group, and a configuration that runs the mismatch bench on them:

    python3 scripts/mismatch_split.py
    signoff sim build/mismatch_split/npn/config.toml mismatch --corner tt --samples 30
"""

import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "mismatch_split"
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "npn13G2", "rppd", "cap_cmim")

# group: cell and instance-name pattern of the devices whose mismatch stays on
GROUPS = {
    "npn": [("pea_core", r"Xq")],
    "resistors": [("pea_core", r"X(r1a|r1b|r2|ra|rb|rd)")],
    "pair": [("pea_core", r"Xm[ab]_")],
    "load": [("pea_amp", r"Xload")],
    "amplifier": [("pea_amp", r"X(?!load)"), ("pea_startup", r"X")],
    "switches": [("pea_sh", r"X")],
    "buffer": [("pea_buf", r"X")],
    "bias": [("pea_bias", r"X"), ("pea_por", r"X"), ("pea_ls", r"X")],
    "all": [(".*", r"X")],
}


def cells(config):
    text = config.read_text()
    names = re.search(r"cells\s*=\s*\[([^\]]*)\]", text).group(1)
    return re.findall(r'"([^"]+)"', names)


def keep_on(cell, instance, group):
    return any(re.fullmatch(c, cell) and re.match(p, instance) for c, p in GROUPS[group])


def variant(cell, text, group):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if (words and words[0].startswith("X") and any(d in words for d in KIT_DEVICES)
                and not keep_on(cell, words[0], group)):
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    config = ROOT / (sys.argv[1] if len(sys.argv) > 1 else "signoff/peahold.toml")
    names = cells(config)
    for group in GROUPS:
        folder = OUT / group
        (folder / "spice").mkdir(parents=True, exist_ok=True)
        for cell in names:
            source = ROOT / "spice" / f"{cell}.spice"
            (folder / "spice" / f"{cell}.spice").write_text(variant(cell, source.read_text(), group))
        text = config.read_text().replace('schematic = "spice/{cell}.spice"',
                                          f'schematic = "build/mismatch_split/{group}/spice/{{cell}}.spice"')
        (folder / "config.toml").write_text(text)


if __name__ == "__main__":
    main()
