"""demod bench post script: signed demodulation gain of a tissue step.

gain_vv = (DC(OUTP - OUTN) at R_e = 61 ohm - at 60 ohm) over the step of the
signed in-phase part of V(INP) - V(INN) at 100 kHz, projected on the
fundamental of sgn(LOI)*sgn(LOQ) taken from the LO pins of the same runs
(design review R3). The quadrature part of the input step is printed too."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio, measure as m  # noqa: E402

T0, T1 = 0.25e-3, 0.75e-3   # 25 LO periods after 0.25 ms settling (benches/demod.sp)
F_LO, F_REF, A_LO = 50e3, 100e3, 0.2


def one(name):
    rec = m.load_wrdata(benchio.run_dir() / name, benchio.CHANNEL)
    t = rec["t"]
    bias = benchio.check_bias(rec, T0, T1, 1 / F_LO)
    m.lo_mean_ok(t, rec["loip"], rec["loin"], A_LO, T0, T1)
    m.lo_mean_ok(t, rec["loqp"], rec["loqn"], A_LO, T0, T1)
    i, q = m.inphase(t, rec["inp"] - rec["inn"], rec["loip"] - rec["loin"],
                     rec["loqp"] - rec["loqn"], F_REF, T0, T1)
    dc = m.mean_over(t, rec["outp"] - rec["outn"], T0, T1, 1 / F_LO)
    return i, q, dc, bias


def run():
    i0, q0, dc0, bias = one("demod60.dat")
    i1, q1, dc1, _ = one("demod61.dat")
    di, dq, dout = i1 - i0, q1 - q0, dc1 - dc0
    if abs(di) < 1e-6:
        raise m.MeasureError(f"in-phase input step {di:.3g} V: the tissue step did not reach the pins")
    benchio.emit("vin_inphase_uv", i0 * 1e6)
    benchio.emit("vin_quad_uv", q0 * 1e6)
    benchio.emit("dvin_inphase_uv", di * 1e6)
    benchio.emit("dvin_quad_uv", dq * 1e6)
    benchio.emit("vout_dc_mv", dc0 * 1e3)
    benchio.emit("dvout_uv", dout * 1e6)
    benchio.emit("gain_vv", dout / di)


if __name__ == "__main__":
    benchio.main(run)
