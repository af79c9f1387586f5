"""Prints the wiring capacitance of an extracted netlist (Magic, C only): the sum
of its capacitors in fF, the ten largest nets' totals, and the count.

    python3 layout/wirecap.py build/extracted/rkz_core.spice

Fails (exit 1) on a missing file, a netlist with no capacitor, or a capacitor
line whose value cannot be read.
"""

import re
import sys
from collections import defaultdict

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def farads(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)(f|F)?", text.strip().lower())
    if not m:
        raise ValueError(f"capacitor value {text!r} cannot be read")
    return float(m.group(1)) * UNITS[m.group(2)]


def caps(lines):
    """[(net a, net b, farads)] of every C element."""
    out = []
    for ln in lines:
        f = ln.split()
        if f and f[0][0] in "cC":
            if len(f) < 4:
                raise ValueError(f"capacitor line {ln.strip()!r} cannot be read")
            out.append((f[1], f[2], farads(f[3])))
    return out


def main(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as e:
        print(f"wirecap: {e}", file=sys.stderr)
        return 1
    try:
        cs = caps(lines)
    except ValueError as e:
        print(f"wirecap: {path}: {e}", file=sys.stderr)
        return 1
    if not cs:
        print(f"wirecap: {path}: no capacitor: not a C extraction", file=sys.stderr)
        return 1
    per = defaultdict(float)
    for a, b, c in cs:
        per[a] += c
        per[b] += c
    print(f"wiring capacitance: {sum(c for _, _, c in cs) * 1e15:.1f} fF in {len(cs)} capacitors ({path})")
    for net, c in sorted(per.items(), key=lambda kv: -kv[1])[:10]:
        print(f"  {net:24s} {c * 1e15:9.1f} fF")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: wirecap.py NETLIST")
    sys.exit(main(sys.argv[1]))
