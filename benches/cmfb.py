"""cmfb bench post script: pm_deg, the worst phase margin of the common-mode
loop (broken on the VCMS wire by Tian's method, Miller caps connected) over the
frozen LO states, with each state's crossover, its OTA devices' V_DS - V_DSsat
(design review R6) and the check that the state was held (R1).

The held check reads the LO pins and the core's labelled nets, no device inside
the drawn core: in a held state each layer's gate pair is driven apart by at
least HELD_MIN_V with the state's sign, and at the crossing by at most
CROSS_MAX_V; each switch pair's common source (IDP, IDN for the bottom layer,
X, Y for the top) sits below its higher gate by a conducting device's V_GS,
between VGS_MIN_V and VGS_MAX_V (a source left floating or pulled to a rail by
a broken switch falls outside)."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio, measure as m  # noqa: E402

STATES = {"pp": (1, 1), "pm": (1, -1), "xx": (0, 0)}     # held signs of LOI, LOQ
OTA = ["m_xm1", "m_xm2", "m_xm5", "m_xm3", "m_xm4"]
LEVELS = {"vb": "nb", "vg": "vgm", "vlb": "vlob", "vlt": "vlot", "vcr": "vcmref", "vpg": "pg"}
PINS = ["vloip", "vloin", "vloqp", "vloqn", "vidp", "vidn", "vx", "vy"]
EXTRA = ["vop", "von"]
HELD_MIN_V = 0.35     # a held pair's gate differential (the LO peak is 0.4 V)
CROSS_MAX_V = 0.005   # a pair held at its crossing
VGS_MIN_V, VGS_MAX_V = 0.2, 0.9   # a conducting switch's V_GS, any corner


def held(state, op):
    """Check that the operating point holds the state; return the gate
    differentials (bottom, top) and the four common-source V_GS."""
    si, sq = STATES[state]
    d_b = op["vloip"] - op["vloin"]
    d_t = op["vloqp"] - op["vloqn"]
    for layer, d, s in (("LOI", d_b, si), ("LOQ", d_t, sq)):
        if s == 0 and abs(d) > CROSS_MAX_V:
            raise m.MeasureError(f"state {state}: {layer} pair {d:.3g} V apart, not at its crossing (R1)")
        if s != 0 and not d * s >= HELD_MIN_V:
            raise m.MeasureError(f"state {state}: {layer} pair {d:.3g} V apart, not held at "
                                 f"{'+' if s > 0 else '-'}{HELD_MIN_V:g} V or beyond (R1)")
    g_b = max(op["vloip"], op["vloin"])
    g_t = max(op["vloqp"], op["vloqn"])
    vgs = {"idp": g_b - op["vidp"], "idn": g_b - op["vidn"], "x": g_t - op["vx"], "y": g_t - op["vy"]}
    for k, v in vgs.items():
        if not VGS_MIN_V <= v <= VGS_MAX_V:
            raise m.MeasureError(f"state {state}: the switch pair on {k.upper()} sits {v:.3g} V below "
                                 f"its higher gate, not a conducting switch's V_GS (R1)")
    return d_b, d_t, vgs


def run():
    d = benchio.run_dir()
    pms = []
    for s in STATES:
        op = benchio.read_print(d / f"cmfb_{s}_op.txt", OTA + list(LEVELS) + EXTRA + PINS)
        for k, name in LEVELS.items():
            lo, hi = benchio.BIAS_WINDOWS[name]
            m.alive(f"{name} ({s})", op[k], lo, hi)
        d_b, d_t, vgs = held(s, op)
        ac = m.load_wrdata(d / f"cmfb_{s}_ac.dat", ["tre", "tim"])
        pm, fc = m.phase_margin(ac["t"], ac["tre"] + 1j * ac["tim"])
        t_dc = abs(ac["tre"][0] + 1j * ac["tim"][0])
        benchio.emit(f"pm_{s}_deg", pm)
        benchio.emit(f"fc_{s}_khz", fc / 1e3)
        benchio.emit(f"loop_dc_{s}_db", 20 * math.log10(t_dc))
        benchio.emit(f"ota_margin_min_{s}_mv", min(op[k] for k in OTA) * 1e3)
        benchio.emit(f"loi_diff_{s}_v", d_b)
        benchio.emit(f"loq_diff_{s}_v", d_t)
        for k, v in vgs.items():
            benchio.emit(f"vgs_{k}_{s}_v", v)
        benchio.emit(f"cm_error_{s}_mv", ((op["vop"] + op["von"]) / 2 - op["vcr"]) * 1e3)
        pms.append(pm)
    benchio.emit("pm_deg", m.worst_min(pms))


if __name__ == "__main__":
    benchio.main(run)
