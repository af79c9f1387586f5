"""leak bench post script: self-mixing rejection against the Gilbert variant.

Each DC offset is the output DC of a leak run less that of the same mode's
no-leak run, input-referred by that mode's own 1 kHz-IF gain, so a sample's
static offset (under mismatch) drops out. The bench's floor is its
repeatability: the output DC of the no-leak run less that of the same run at
another time step, input-referred, worst of the two modes; no static offset
enters it (design review R11). The rejection uses max(|channel offset|, floor)
only after every run has proved its injection: the LO line at INP - INN within a factor of 2 of the value that
0.5 pF, the LO pin amplitude and the line impedance give, and its mixing
products at the output (design review R10), each line taken over the same
sample's no-leak run (R11). The held LOQ pair of the
Gilbert variant must be driven apart by at least 0.35 V and its gain must lie
within 1 dB of the channel's (R1). Prints rejection_db and diagnostics."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio, measure as m  # noqa: E402

T0, T1 = 0.5e-3, 2.5e-3
A_LO = 0.2
C_LEAK, C_COUPLE = 0.5e-12, 1e-9      # leak and input coupling capacitors (board)
R_EL, C_EL = 620e3, 4.7e-9            # sense electrode (board)
FLOOR_MAX = 1e-6                      # the bench must resolve 1 uV at the input
RUNS = ("s_gain", "s_floor", "s_floor2", "s_loi", "s_loq", "g_gain", "g_floor", "g_floor2", "g_loi")


def expected_injection(v_lo, f):
    """LO line at INP: v_lo through 0.5 pF into the electrode line (1 nF in
    series with the electrode; the pin's own 1 Mohm and gate load are far
    larger and are left out)."""
    w = 2 * math.pi * f
    z_el = 1 / (1 / R_EL + 1j * w * C_EL)
    z_line = 1 / (1j * w * C_COUPLE) + z_el
    return abs(v_lo * z_line / (z_line + 1 / (1j * w * C_LEAK)))


def load(run):
    rec = m.load_wrdata(benchio.run_dir() / f"leak_{run}.dat", benchio.CHANNEL)
    f_lo = 50e3 if run.startswith("s_") else 100e3
    benchio.check_bias(rec, T0, T1, 1 / f_lo)
    m.lo_mean_ok(rec["t"], rec["loip"], rec["loin"], A_LO, T0, T1)
    if run.startswith("s_"):
        m.lo_mean_ok(rec["t"], rec["loqp"], rec["loqn"], A_LO, T0, T1)
    rec["f_lo"] = f_lo
    rec["dc"] = m.mean_over(rec["t"], rec["outp"] - rec["outn"], T0, T1, 1 / f_lo)
    return rec


def injection(rec, lo_pin, lines, g, floor_rec, floor2_rec):
    """Prove one leak run's injection at INP and at the output; return |V_inj|,
    the value expected from 0.5 pF, and the output lines.

    Each line is the leak run's complex DFT less the same sample's no-leak run's
    (same LO phase, whole periods), so a line that a mismatch sample shows without
    any leak (its switches' own LO feedthrough) drops out as its static offset does
    (design review R11). The output lines must stand above 2 % of the gain times the
    injection and above ten times the bench's repeatability at that frequency (the
    no-leak run less the same run at another time step)."""
    t, f = rec["t"], rec["f_lo"]
    tf = floor_rec["t"]
    v_lo = abs(m.dft(t, rec[lo_pin], f, T0, T1))
    v_inj = abs(m.dft(t, rec["inp"] - rec["inn"], f, T0, T1)
                - m.dft(tf, floor_rec["inp"] - floor_rec["inn"], f, T0, T1))
    m.injection_ok(v_inj, expected_injection(v_lo, f))
    out = []
    for fl in lines:
        base = m.dft(tf, floor_rec["outp"] - floor_rec["outn"], fl, T0, T1)
        a = abs(m.dft(t, rec["outp"] - rec["outn"], fl, T0, T1) - base)
        a0 = abs(base - m.dft(floor2_rec["t"], floor2_rec["outp"] - floor2_rec["outn"], fl, T0, T1))
        if not (a > 0.02 * g * v_inj and a > 10 * a0):
            raise m.MeasureError(f"leak from {lo_pin}: the {fl / 1e3:g} kHz line at the output "
                                 f"({a:.3g} V over the no-leak run, whose repeatability there is "
                                 f"{a0:.3g} V) does not show the injection")
        out.append(a)
    return v_inj, expected_injection(v_lo, f), out


def run():
    r = {k: load(k) for k in RUNS}
    g_s, g_g = (benchio.if_gain(r[k], T0, T1)[0] for k in ("s_gain", "g_gain"))
    held = m.mean_over(r["g_loi"]["t"], r["g_loi"]["loqp"] - r["g_loi"]["loqn"], T0, T1, 1e-5)
    benchio.emit("held_diff_v", held)
    if held < 0.35:
        raise m.MeasureError(f"Gilbert variant: held LOQ pair only {held:.3g} V apart (R1)")
    benchio.emit("gain_channel_db", 20 * math.log10(g_s))
    benchio.emit("gain_gilbert_db", 20 * math.log10(g_g))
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
        v_inj, v_exp, lines = injection(r[run], pin, (50e3, 150e3), g_s, r["s_floor"], r["s_floor2"])
        off = (r[run]["dc"] - r["s_floor"]["dc"]) / g_s
        benchio.emit(f"inj_{pin}_uv", v_inj * 1e6)
        benchio.emit(f"inj_{pin}_expected_uv", v_exp * 1e6)
        benchio.emit(f"line50_{pin}_uv", lines[0] * 1e6)
        benchio.emit(f"line150_{pin}_uv", lines[1] * 1e6)
        benchio.emit(f"offset_{pin}_uv", off * 1e6)
        shm.append(off)
    v_inj, v_exp, lines = injection(r["g_loi"], "loip", (200e3,), g_g, r["g_floor"], r["g_floor2"])
    v_gil = (r["g_loi"]["dc"] - r["g_floor"]["dc"]) / g_g
    benchio.emit("inj_gilbert_uv", v_inj * 1e6)
    benchio.emit("inj_gilbert_expected_uv", v_exp * 1e6)
    benchio.emit("line200_gilbert_uv", lines[0] * 1e6)
    worst = m.worst_abs(shm)            # raises on a NaN in either run
    benchio.emit("offset_channel_uv", math.copysign(worst, max(shm, key=abs)) * 1e6)
    benchio.emit("offset_gilbert_uv", v_gil * 1e6)
    benchio.emit("rejection_db", m.rejection_db(v_gil, worst, floor))


if __name__ == "__main__":
    benchio.main(run)
