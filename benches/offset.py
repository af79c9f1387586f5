"""offset bench post script: vos_mv, the output DC with the excitation off over
whole LO periods, divided by the same run's 1 kHz-IF conversion gain: the
input-referred offset, signed as the output (the input that nulls it is its
negative)."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio, measure as m  # noqa: E402

DC0, DC1 = 0.5e-3, 1.5e-3     # excitation off
G0, G1 = 2.0e-3, 3.0e-3       # excitation on (from 1.5 ms)
F_LO, A_LO = 50e3, 0.2


def run():
    rec = m.load_wrdata(benchio.run_dir() / "offset.dat", benchio.CHANNEL)
    t = rec["t"]
    benchio.check_bias(rec, DC0, DC1, 1 / F_LO)
    m.lo_mean_ok(t, rec["loip"], rec["loin"], A_LO, DC0, DC1)
    m.lo_mean_ok(t, rec["loqp"], rec["loqn"], A_LO, DC0, DC1)
    vout = rec["outp"] - rec["outn"]
    quiet = abs(m.dft(t, rec["inp"] - rec["inn"], 101e3, DC0, DC1))
    if quiet > 1e-5:
        raise m.MeasureError(f"excitation not off in the DC window: {quiet:.3g} V at the pins")
    dc = m.mean_over(t, vout, DC0, DC1, 1 / F_LO)
    g = benchio.if_gain(rec, G0, G1)[0]
    benchio.emit("vout_dc_mv", dc * 1e3)
    benchio.emit("sample_gain_db", 20 * math.log10(g))
    benchio.emit("vos_mv", dc / g * 1e3)


if __name__ == "__main__":
    benchio.main(run)
