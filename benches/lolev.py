"""lolev bench (a signoff command bench): phase margin of each LO-driver level
regulator of rkz_lolev, a feedback amplifier each.

Each regulator's OTA holds a feedback node (the level less or plus I_A * R_A: FBH,
FBL, FTH, FTL) at its reference. In a copy of the listed netlist the gate of the
OTA input on that node is moved to a node brk_<node>, fed from the node through a
test source Vbrk_<node> (0 V, AC 0); benches/lolev.sp turns each source on in its
own .ac and writes T = -V(node) / V(brk_node): the gate draws no current, so that
is the loop gain. (Driving the reference instead does not give it: the OTA's
common-mode rejection, about 4,000, falls under the loop gain below a few kHz.)
Prints each level, its offset from its reference, each loop's crossover and phase
margin, and pm_deg, the least margin. Fails when a feedback node has not exactly one
MOS gate, on a failed simulation, a missing or garbled file, or a loop with no
gain at low frequency or no crossover.

  python3 benches/lolev.py
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rakz import benchio, multirun, measure as m  # noqa: E402

DECK = ROOT / "benches" / "lolev.sp"
LOOPS = {"fbh": "vlobh", "fbl": "vlobl", "fth": "vloth", "ftl": "vlotl"}


def broken(text, cell="rkz_lolev", nodes=tuple(LOOPS)):
    """The netlist text with each feedback node's one MOS gate in .subckt `cell` moved
    to brk_<node>, and a test source from the node to it."""
    lines = text.splitlines()
    try:
        a = next(i for i, ln in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{cell}\s", ln))
        b = next(i for i in range(a, len(lines)) if re.match(r"(?i)\.ends\b", lines[i]))
    except StopIteration:
        raise m.MeasureError(f"the netlist holds no .subckt {cell} ... .ends") from None
    for node in nodes:
        hits = [i for i in range(a + 1, b)
                if re.search(r"(?i)\bsky130_fd_pr__[np]fet", lines[i])
                and len(lines[i].split()) > 2 and lines[i].split()[2].lower() == node]
        if len(hits) != 1:
            raise m.MeasureError(f"{cell}: {len(hits)} MOS gates on {node}, not one: no loop to break")
        f = lines[hits[0]].split()
        f[2] = f"brk_{node}"
        lines[hits[0]] = " ".join(f)
        lines.insert(b, f"Vbrk_{node} brk_{node} {node} DC 0 AC 0")
        b += 1
    return "\n".join(lines) + "\n"


def run():
    work = benchio.run_dir()
    _, netlist = multirun.signoff_files()
    copy = work / "cells_broken.spice"
    copy.write_text(broken(netlist.read_text()))
    figures(multirun.run_all({"lolev": multirun.deck(DECK, netlist=copy)}, work)["lolev"])


def figures(d):
    """Print the figures of the run in folder d."""
    op = benchio.read_print(d / "lolev_op.txt", ["v(vlob)", "v(vlot)"] + [f"v({v})" for v in LOOPS.values()])
    pms = []
    for node, level in LOOPS.items():
        ac = m.load_wrdata(d / f"lolev_{node}.dat", ["re", "im"])
        pm, fc = m.phase_margin(ac["t"], ac["re"] + 1j * ac["im"])
        ref = op["v(vlob)"] if level.startswith("vlob") else op["v(vlot)"]
        benchio.emit(f"{level}_v", op[f"v({level})"])
        benchio.emit(f"{level}_offset_mv", (op[f"v({level})"] - ref) * 1e3)
        benchio.emit(f"{level}_fc_mhz", fc / 1e6)
        pms.append(benchio.emit(f"{level}_pm_deg", pm))
    benchio.emit("pm_deg", m.worst_min(pms))


if __name__ == "__main__":
    benchio.main(run)
