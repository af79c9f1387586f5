"""offset bench post script: vos_mv, the output DC with the excitation off over
whole LO periods, divided by the same run's demodulation gain: the
input-referred offset, signed as the output (the input that nulls it is its
negative).

The gain is read as the demod bench reads it (design review R3): the step of
the output DC from the excitation-off window to the excitation-on window over
the step of the signed in-phase part of V(INP) - V(INN) at 100 kHz, projected
on the fundamental of sgn(LOI)*sgn(LOQ) from the LO pins of the same run. Taking
steps cancels whatever sits at the pins at 100 kHz with the excitation off. A
gain that is not above 1 (a channel that does not mix, or mixes with the
wrong sign) fails: it would refer the offset to the input with a wrong size or
sign."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio, measure as m  # noqa: E402

DC0, DC1 = 0.1e-3, 0.2e-3     # excitation off (the deck starts it at 0.2 ms): 5 LO periods
G0, G1 = 0.3e-3, 0.4e-3       # excitation on, from 0.1 ms (8 IF-pole time constants) after its start
F_LO, F_EXC, A_LO = 50e3, 100e3, 0.2
QUIET_V = 1e-5                # largest 100 kHz carrier at the pins with the excitation off
                              # (the LO's own there: about 0.08 uV, tt, extracted core)
STEP_MIN_V = 1e-4             # least in-phase input step: under it the excitation is missing


def window(rec, t0, t1):
    """Bias alive and no DC on either LO pair over [t0, t1]; returns the input's
    in-phase and quadrature parts at F_EXC (V peak), the input's phasor there
    and the output DC (V)."""
    t = rec["t"]
    benchio.check_bias(rec, t0, t1, 1 / F_LO)
    m.lo_mean_ok(t, rec["loip"], rec["loin"], A_LO, t0, t1)
    m.lo_mean_ok(t, rec["loqp"], rec["loqn"], A_LO, t0, t1)
    vin = rec["inp"] - rec["inn"]
    i, q = m.inphase(t, vin, rec["loip"] - rec["loin"], rec["loqp"] - rec["loqn"],
                     F_EXC, t0, t1)
    x = m.dft(t, vin, F_EXC, t0, t1)
    dc = m.mean_over(t, rec["outp"] - rec["outn"], t0, t1, 1 / F_LO)
    return i, q, x, dc


def run():
    rec = m.load_wrdata(benchio.run_dir() / "offset.dat", benchio.CHANNEL)
    i0, q0, x0, dc = window(rec, DC0, DC1)
    if abs(x0) > QUIET_V:
        raise m.MeasureError(f"excitation not off in the DC window: {abs(x0):.3g} V "
                             f"at {F_EXC:g} Hz at the pins")
    i1, q1, _, dc1 = window(rec, G0, G1)
    di, dq = i1 - i0, q1 - q0
    if abs(di) < STEP_MIN_V:
        raise m.MeasureError(f"in-phase input step {di:.3g} V: the excitation is missing")
    g = (dc1 - dc) / di
    if not g > 1:
        raise m.MeasureError(f"demodulation gain {g:.3g} V/V (signed): the channel "
                             "does not mix in phase")
    benchio.emit("vout_dc_mv", dc * 1e3)
    benchio.emit("dvin_inphase_uv", di * 1e6)
    benchio.emit("dvin_quad_uv", dq * 1e6)
    benchio.emit("sample_gain_db", 20 * math.log10(g))
    benchio.emit("vos_mv", dc / g * 1e3)


if __name__ == "__main__":
    benchio.main(run)
