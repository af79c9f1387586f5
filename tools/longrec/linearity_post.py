"""Post script of tools/longrec/linearity_ss.sp (one generator amplitude a run):
the gain bench's conversion gain, 101 kHz at the pins to 1 kHz at the outputs
over 0.5..2.5 ms (rakz.benchio.if_gain), after the bias-alive and LO-mean checks
that benches/gain.py makes. Prints vin_mv (peak differential at the pins),
vif_mv, gain_db and idd_ua; exits non-zero when anything cannot be measured."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from rakz import benchio, measure as m  # noqa: E402

T0, T1 = 0.5e-3, 2.5e-3      # the gain bench's record
F_LO, A_LO = 50e3, 0.2


def run():
    rec = m.load_wrdata(benchio.run_dir() / "lin.dat", benchio.CHANNEL)
    gain, vin, vif, bias = benchio.channel_gain(rec, T0, T1, F_LO, A_LO, source="generator")
    benchio.emit("vin_mv", vin * 1e3)
    benchio.emit("vif_mv", vif * 1e3)
    benchio.emit("idd_ua", bias["idd_ua"])
    benchio.emit("gain_db", 20 * math.log10(gain))


if __name__ == "__main__":
    benchio.main(run)
