"""cmfb bench post script: pm_deg, the worst phase margin of the common-mode
loop over the frozen LO states, with each state's crossover, its OTA devices'
V_DS - V_DSsat (design review R6) and the switch currents that show the state
was held (R1)."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio, measure as m  # noqa: E402

STATES = ("pp", "pm", "xx")
OTA = ["m_xm1", "m_xm2", "m_xm5", "m_xm3", "m_xm4"]
SW = ["i_xmb1", "i_xmb2", "i_xmt1", "i_xmt2"]
LEVELS = {"vb": "nb", "vg": "vgm", "vlb": "vlob", "vlt": "vlot", "vcr": "vcmref", "vpg": "pg"}
EXTRA = ["vop", "von"]


def run():
    d = benchio.run_dir()
    pms = []
    for s in STATES:
        op = benchio.read_print(d / f"cmfb_{s}_op.txt", OTA + SW + list(LEVELS) + EXTRA)
        for k, name in LEVELS.items():
            lo, hi = benchio.BIAS_WINDOWS[name]
            m.alive(f"{name} ({s})", op[k], lo, hi)
        ac = m.load_wrdata(d / f"cmfb_{s}_ac.dat", ["tre", "tim"])
        pm, fc = m.phase_margin(ac["t"], ac["tre"] + 1j * ac["tim"])
        t_dc = abs(ac["tre"][0] + 1j * ac["tim"][0])
        benchio.emit(f"pm_{s}_deg", pm)
        benchio.emit(f"fc_{s}_khz", fc / 1e3)
        benchio.emit(f"loop_dc_{s}_db", 20 * math.log10(t_dc))
        benchio.emit(f"ota_margin_min_{s}_mv", min(op[k] for k in OTA) * 1e3)
        for k in SW:
            benchio.emit(f"{k[2:]}_{s}_ua", op[k] * 1e6)
        benchio.emit(f"cm_error_{s}_mv", ((op["vop"] + op["von"]) / 2 - op["vcr"]) * 1e3)
        pms.append(pm)
    benchio.emit("pm_deg", m.worst_min(pms))


if __name__ == "__main__":
    benchio.main(run)
