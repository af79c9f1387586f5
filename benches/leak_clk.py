"""leak_clk bench (a signoff command bench): self-mixing rejection of the clocked
channel against its clocked Gilbert variant, and the gap between their gains.

The runs of the pin mode's leak bench (benches/leak.py, whose measurement this
bench uses as it is), each a transient of benches/leak_clk.sp in an ngspice
process of its own (the logic runs in Icarus once a process), side by side:
the channel's runs with the LO logic through d_cosim, the Gilbert variant's
with the bench's own 100 kHz on the bottom layer and the top layer held
(benches/rkz_lo_gilbert.sp); 0.5 pF from the on-chip LOIP line, then from LOQP,
onto INP; the leak's line per volt on the line from benches/leak_clk_ac.sp.
Prints leak.py's figures and gap_db, the Gilbert variant's 1 kHz-IF gain over
the channel's.

  python3 benches/leak_clk.py
"""

import importlib.util
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rakz import benchio, multirun  # noqa: E402

DECK = ROOT / "benches" / "leak_clk.sp"
AC_DECK = ROOT / "benches" / "leak_clk_ac.sp"
GILBERT = {"$ROOT/benches/rkz_lo.sp": "$ROOT/benches/rkz_lo_gilbert.sp"}
# run: (Gilbert variant, excitation, leak from LOIP, leak from LOQP, stop, step, largest
# step, relative tolerance)
RUNS = {
    "s_gain":   (False, "50u", 0, 0, "1.1m", "25n", "75n", "1e-3"),
    "g_gain":   (True, "50u", 0, 0, "1.1m", "25n", "75n", "1e-3"),
    "s_floor":  (False, 0, 0, 0, "0.25m", "25n", "75n", "1e-5"),
    "s_floor2": (False, 0, 0, 0, "0.25m", "20n", "60n", "1e-5"),
    "s_loi":    (False, 0, "0.5p", 0, "0.25m", "25n", "75n", "1e-5"),
    "s_loq":    (False, 0, 0, "0.5p", "0.25m", "25n", "75n", "1e-5"),
    "g_floor":  (True, 0, 0, 0, "0.25m", "25n", "75n", "1e-5"),
    "g_floor2": (True, 0, 0, 0, "0.25m", "20n", "60n", "1e-5"),
    "g_loi":    (True, 0, "0.5p", 0, "0.25m", "25n", "75n", "1e-5"),
}
# the windows: the gain runs one 1 kHz period from 0.1 ms, the DC runs 0.15..0.25 ms (5 LO
# periods of the channel, 10 of the Gilbert variant); the clocked channel has no LO pins
# to settle (design notes, note 45)
GAIN_WINDOW, DC_WINDOW = (0.1e-3, 1.1e-3), (0.15e-3, 0.25e-3)
AC_FILES = ("leak_ac_s.txt", "leak_ac_q.txt", "leak_ac_g.txt")


def leak_measure():
    spec = importlib.util.spec_from_file_location("leak", ROOT / "benches" / "leak.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def run():
    work = benchio.run_dir()
    decks = {name: multirun.deck(DECK, {"exa": exa, "cci": cci, "ccq": ccq, "stop": stop,
                                        "step": step, "smax": smax, "rtol": rtol},
                                 swap=GILBERT if gil else None)
             for name, (gil, exa, cci, ccq, stop, step, smax, rtol) in RUNS.items()}
    decks["ac"] = multirun.deck(AC_DECK)
    dirs = multirun.run_all(decks, work)
    # the files leak.py reads, under its names, in the run folder
    for name in RUNS:
        dst = work / f"leak_{name}.dat"
        dst.unlink(missing_ok=True)
        os.link(dirs[name] / "leak.dat", dst)
    for f in AC_FILES:
        dst = work / f
        dst.unlink(missing_ok=True)
        os.link(dirs["ac"] / f, dst)
    # the Gilbert variant's square LO and the square leak it carries are in phase:
    # their product has no 200 kHz line, and its DC against the floor proves it
    gains = leak_measure().run(gilbert_lines=(), gain_window=GAIN_WINDOW, dc_window=DC_WINDOW)
    benchio.emit("gap_db", gains["gilbert"] - gains["channel"])


if __name__ == "__main__":
    benchio.main(run)
