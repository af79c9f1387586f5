"""demod_clk bench (a signoff command bench): the clocked channel's signed
demodulation gain, the excitation timed by CREF, after two reset instants.

For each RSTN release (RESETS, one CLK apart, so the counter and CREF start a
quarter of CREF's period apart): a short run without excitation gives CREF's
falling edges; the excitation then starts at the first one after EXC_AFTER, in
phase with the commutation (CREF is high while sgn(LOI)*sgn(LOQ) is -1), and two
runs step R_e from 60 to 61 ohm (benches/demod_clk.sp). gain_vv = the step of
the output DC over the step of V(INP) - V(INN) projected on CREF's fundamental
(+1 while CREF is low): what a patch that times its excitation and its reading
by CREF sees (design review L1). The projection on the commutation at the switch
gates is printed beside it. Prints each instant's figures and gain_vv, the lower
of the two.

  python3 benches/demod_clk.py
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from rakz import benchio, multirun, measure as m  # noqa: E402

DECK = ROOT / "benches" / "demod_clk.sp"
RECORD = benchio.CHANNEL + ["cref"]
RESETS = {"a": 2.0e-6, "b": 4.5e-6}   # RSTN release times (s): one CLK apart
PRE_STOP = 40e-6                      # the short run: CREF's first edges
EXC_AFTER = 10e-6                     # the excitation starts at a CREF fall after this
T0, T1 = 0.1e-3, 0.4e-3               # 15 LO periods (design notes, note 45)
F_REF, F_LO = 100e3, 50e3
EDGE_TOL = 10e-9                      # the main run's CREF edge against the short run's


def cref_start(rec, vdd):
    """The first CREF falling edge (s) after EXC_AFTER in a short run's record."""
    falls = m.crossings(rec["t"], rec["cref"], vdd / 2, rising=False, t0=EXC_AFTER)
    if falls.size == 0:
        raise m.MeasureError(f"no CREF falling edge after {EXC_AFTER * 1e6:g} us: the LO logic is not running")
    return float(falls[0])


def reading(rec, vdd, t_exc):
    """In-phase parts (V) of V(INP) - V(INN) at 100 kHz against CREF's
    fundamental and against the gates' commutation, and the output DC (V)."""
    t = rec["t"]
    benchio.check_bias(rec, T0, T1, 1 / F_LO)
    falls = m.crossings(t, rec["cref"], vdd / 2, rising=False)
    if falls.size == 0 or abs(falls - t_exc).min() > EDGE_TOL:
        raise m.MeasureError(f"the excitation's start {t_exc * 1e6:.4f} us is not on a CREF falling edge "
                             "of this run: the logic did not start as in the short run")
    dv = rec["inp"] - rec["inn"]
    ref = vdd / 2 - rec["cref"]
    i_cref, q_cref = m.inphase(t, dv, ref, ref * 0 + 1, F_REF, T0, T1)
    i_lo, _ = m.inphase(t, dv, rec["loip"] - rec["loin"], rec["loqp"] - rec["loqn"], F_REF, T0, T1)
    dc = m.mean_over(t, rec["outp"] - rec["outn"], T0, T1, 1 / F_LO)
    return i_cref, q_cref, i_lo, dc


def run():
    work = benchio.run_dir()
    vdd = benchio.supply()
    pre = {f"pre_{k}": multirun.deck(DECK, {"exa": 0, "rst_t": rst, "stop": PRE_STOP})
           for k, rst in RESETS.items()}
    dirs = multirun.run_all(pre, work)
    t_exc = {k: cref_start(m.load_wrdata(dirs[f"pre_{k}"] / "demod_clk.dat", RECORD), vdd) for k in RESETS}

    main = {f"{k}_{re}": multirun.deck(DECK, {"rst_t": RESETS[k], "exc_td": t_exc[k], "re_t": re})
            for k in RESETS for re in (60, 61)}
    dirs = multirun.run_all(main, work)

    gains = []
    for k in RESETS:
        r0 = reading(m.load_wrdata(dirs[f"{k}_60"] / "demod_clk.dat", RECORD), vdd, t_exc[k])
        r1 = reading(m.load_wrdata(dirs[f"{k}_61"] / "demod_clk.dat", RECORD), vdd, t_exc[k])
        di, dq, di_lo, dout = (r1[j] - r0[j] for j in range(4))
        if abs(di) < 1e-6:
            raise m.MeasureError(f"reset {k}: in-phase input step {di:.3g} V: the tissue step did not reach the pins")
        benchio.emit(f"exc_start_{k}_us", t_exc[k] * 1e6)
        benchio.emit(f"dvin_cref_{k}_uv", di * 1e6)
        benchio.emit(f"dvin_quad_{k}_uv", dq * 1e6)
        benchio.emit(f"dvin_lo_{k}_uv", di_lo * 1e6)
        benchio.emit(f"vout_dc_{k}_mv", r0[3] * 1e3)
        benchio.emit(f"dvout_{k}_uv", dout * 1e6)
        benchio.emit(f"gain_lo_{k}_vv", dout / di_lo)
        gains.append(benchio.emit(f"gain_{k}_vv", dout / di))
    benchio.emit("gain_vv", m.worst_min(gains))


if __name__ == "__main__":
    benchio.main(run)
