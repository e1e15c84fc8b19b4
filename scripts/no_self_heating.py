#!/usr/bin/env python3
"""Copy of signoff's extracted core with self-heating off on every npn13G2 unit."""

import re
import sys

# Each unit carries at most 0.2 uA at about 0.75 V, so with rth near 11 kK/W it warms by
# under 2 mK, worth microvolts of Vbe. The kit's default selft=1 gives every unit a thermal
# node, which the extracted netlist keeps because it only carries nx.
UNIT = re.compile(r"^(X\S+(?:\s+\S+){4}\s+npn13g2\b.*?)\s*$", re.IGNORECASE)


def main():
    source, target = sys.argv[1], sys.argv[2]
    units = 0
    lines = []
    with open(source) as handle:
        for line in handle:
            match = UNIT.match(line)
            if match:
                if "selft" in line.lower():
                    sys.exit(f"{source}: selft already set: {line.strip()}")
                line = match.group(1) + " selft=0\n"
                units += 1
            lines.append(line)
    if units == 0:
        sys.exit(f"{source}: no npn13G2 unit found")
    with open(target, "w") as handle:
        handle.write(f"* {target}: written by scripts/no_self_heating.py from {source}, {units} units with selft=0\n")
        handle.writelines(lines)
    print(f"{target}: {units} npn13G2 units with selft=0")


if __name__ == "__main__":
    main()
