"""leak bench post script: self-mixing rejection against the Gilbert variant.

Each DC offset is the output DC of a leak run less that of the same mode's
no-leak run, input-referred by that mode's own 1 kHz-IF gain, so a sample's
static offset (under mismatch) drops out. The bench's floor is its
repeatability: the output DC of the no-leak run less that of the same run at
another time step, input-referred, worst of the two modes; no static offset
enters it (design review R11). The rejection uses max(|channel offset|, floor)
only after every run has proved its injection: the LO line at INP - INN within a
factor of 2 of the line expected from the LO pin's own amplitude in that run and
the network the deck simulated (its .ac of the leaking pin to INP - INN, written
to leak_ac_*.txt; design review R23), and its mixing products at the output
(design review R10), each line taken over the same sample's no-leak run (R11).
The held LOQ pair of the Gilbert variant must be driven apart by at least
0.35 V and its gain must lie within 1 dB of the channel's (R1). Windows (the
deck's header says why each run is long enough): the gain runs 0.25 to 1.25 ms,
the DC runs 0.2 to 0.4 ms. Prints rejection_db and diagnostics; run() returns
the two modes' 1 kHz-IF gains in dB (benches/leak_clk.py reads them)."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio, measure as m  # noqa: E402

# the windows of benches/leak.sp's runs (benches/leak_clk.py passes its own to run())
T0, T1 = 0.25e-3, 1.25e-3              # gain runs: one 1 kHz period
D0, D1 = 0.2e-3, 0.4e-3                # DC runs: whole LO periods after the start
A_LO = 0.2
FLOOR_MAX = 1e-6                      # the bench must resolve 1 uV at the input
RUNS = ("s_gain", "s_floor", "s_floor2", "s_loi", "s_loq", "g_gain", "g_floor", "g_floor2", "g_loi")
# The deck's .ac of each leak: the line on INP - INN per volt on the leaking pin, at
# that mode's LO frequency, with 0.5 pF from that pin (file, name).
INJ_AC = {"s_loi": ("leak_ac_s.txt", "inj_loip_per_v"),
          "s_loq": ("leak_ac_q.txt", "inj_loqp_per_v"),
          "g_loi": ("leak_ac_g.txt", "inj_gilbert_per_v")}


def injection_per_volt(run):
    """|V(INP) - V(INN)| per volt on the leaking pin that the deck's .ac gave for
    leak run `run` (V/V); raises on a missing, garbled or non-positive value."""
    name, key = INJ_AC[run]
    h = benchio.read_print(benchio.run_dir() / name, [key])[key]
    if not h > 0:
        raise m.MeasureError(f"{name}: {key} = {h:.4g} is not a line on INP (design review R23)")
    return h


def load(run, gain_window=(T0, T1), dc_window=(D0, D1)):
    rec = m.load_wrdata(benchio.run_dir() / f"leak_{run}.dat", benchio.CHANNEL)
    f_lo = 50e3 if run.startswith("s_") else 100e3
    t0, t1 = gain_window if run.endswith("gain") else dc_window
    benchio.check_bias(rec, t0, t1, 1 / f_lo)
    m.lo_mean_ok(rec["t"], rec["loip"], rec["loin"], A_LO, t0, t1)
    if run.startswith("s_"):
        m.lo_mean_ok(rec["t"], rec["loqp"], rec["loqn"], A_LO, t0, t1)
    rec["f_lo"] = f_lo
    rec["dc"] = m.mean_over(rec["t"], rec["outp"] - rec["outn"], t0, t1, 1 / f_lo)
    return rec


def injection(run, rec, lo_pin, lines, g, floor_rec, floor2_rec, dc_window=(D0, D1)):
    """Prove one leak run's injection at INP and at the output; return |V_inj|,
    the value expected (the LO pin's line in this run times the deck's .ac
    transfer to INP - INN), and the output lines.

    Each line is the leak run's complex DFT less the same sample's no-leak run's
    (same LO phase, whole periods), so a line that a mismatch sample shows without
    any leak (its switches' own LO feedthrough) drops out as its static offset does
    (design review R11). The output lines must stand above 2 % of the gain times the
    injection and above ten times the bench's repeatability at that frequency (the
    no-leak run less the same run at another time step)."""
    t, f = rec["t"], rec["f_lo"]
    d0, d1 = dc_window
    tf = floor_rec["t"]
    v_lo = abs(m.dft(t, rec[lo_pin], f, d0, d1))
    v_inj = abs(m.dft(t, rec["inp"] - rec["inn"], f, d0, d1)
                - m.dft(tf, floor_rec["inp"] - floor_rec["inn"], f, d0, d1))
    v_exp = v_lo * injection_per_volt(run)
    m.injection_ok(v_inj, v_exp)
    out = []
    for fl in lines:
        base = m.dft(tf, floor_rec["outp"] - floor_rec["outn"], fl, d0, d1)
        a = abs(m.dft(t, rec["outp"] - rec["outn"], fl, d0, d1) - base)
        a0 = abs(base - m.dft(floor2_rec["t"], floor2_rec["outp"] - floor2_rec["outn"], fl, d0, d1))
        if not (a > 0.02 * g * v_inj and a > 10 * a0):
            raise m.MeasureError(f"leak from {lo_pin}: the {fl / 1e3:g} kHz line at the output "
                                 f"({a:.3g} V over the no-leak run, whose repeatability there is "
                                 f"{a0:.3g} V) does not show the injection")
        out.append(a)
    return v_inj, v_exp, out


def run(gilbert_lines=(200e3,), gain_window=(T0, T1), dc_window=(D0, D1)):
    """The bench; gilbert_lines: the output lines that prove the Gilbert variant's
    injection (its DC against the floor proves it where there are none); the gain
    and DC runs' windows (s)."""
    r = {k: load(k, gain_window, dc_window) for k in RUNS}
    g_s, g_g = (benchio.if_gain(r[k], *gain_window, run=k)[0] for k in ("s_gain", "g_gain"))
    held = m.mean_over(r["g_loi"]["t"], r["g_loi"]["loqp"] - r["g_loi"]["loqn"], *dc_window, 1e-5)
    benchio.emit("held_diff_v", held)
    if held < 0.35:
        raise m.MeasureError(f"Gilbert variant: held LOQ pair only {held:.3g} V apart (R1)")
    gains = {"channel": benchio.emit("gain_channel_db", 20 * math.log10(g_s)),
             "gilbert": benchio.emit("gain_gilbert_db", 20 * math.log10(g_g))}
    if abs(20 * math.log10(g_g / g_s)) > 1.0:
        raise m.MeasureError("Gilbert variant's gain is more than 1 dB from the channel's (R1)")

    benchio.emit("static_channel_uv", r["s_floor"]["dc"] / g_s * 1e6)
    benchio.emit("static_gilbert_uv", r["g_floor"]["dc"] / g_g * 1e6)
    floor = m.worst_max([abs(r["s_floor"]["dc"] - r["s_floor2"]["dc"]) / g_s,
                         abs(r["g_floor"]["dc"] - r["g_floor2"]["dc"]) / g_g])
    benchio.emit("floor_uv", floor * 1e6)
    if floor > FLOOR_MAX:
        raise m.MeasureError(f"numerical floor {floor * 1e6:.3g} uV is above {FLOOR_MAX * 1e6:g} uV")
    floor = max(floor, 1e-12)  # a perfectly symmetric run can print exactly 0

    shm = []
    for run, pin in (("s_loi", "loip"), ("s_loq", "loqp")):
        v_inj, v_exp, lines = injection(run, r[run], pin, (50e3, 150e3), g_s, r["s_floor"], r["s_floor2"],
                                        dc_window)
        off = (r[run]["dc"] - r["s_floor"]["dc"]) / g_s
        benchio.emit(f"inj_{pin}_uv", v_inj * 1e6)
        benchio.emit(f"inj_{pin}_expected_uv", v_exp * 1e6)
        benchio.emit(f"line50_{pin}_uv", lines[0] * 1e6)
        benchio.emit(f"line150_{pin}_uv", lines[1] * 1e6)
        benchio.emit(f"offset_{pin}_uv", off * 1e6)
        shm.append(off)
    v_inj, v_exp, lines = injection("g_loi", r["g_loi"], "loip", gilbert_lines, g_g, r["g_floor"],
                                    r["g_floor2"], dc_window)
    v_gil = (r["g_loi"]["dc"] - r["g_floor"]["dc"]) / g_g
    benchio.emit("inj_gilbert_uv", v_inj * 1e6)
    benchio.emit("inj_gilbert_expected_uv", v_exp * 1e6)
    for fl, a in zip(gilbert_lines, lines):
        benchio.emit(f"line{fl / 1e3:g}_gilbert_uv", a * 1e6)
    worst = m.worst_abs(shm)            # raises on a NaN in either run
    benchio.emit("offset_channel_uv", math.copysign(worst, max(shm, key=abs)) * 1e6)
    benchio.emit("offset_gilbert_uv", v_gil * 1e6)
    benchio.emit("rejection_db", m.rejection_db(v_gil, worst, floor))
    return gains


if __name__ == "__main__":
    benchio.main(run)
