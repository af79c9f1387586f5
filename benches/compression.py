"""compression bench post script: p1db_mv, the input 1 dB compression point in
peak differential volts at the pins (millivolts), by interpolation of the
1 kHz-IF conversion gain over the amplitude sweep, and the extremes of the
core's nodes in the run nearest to it (design review R8)."""

import glob
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio, measure as m  # noqa: E402

T0, T1 = 0.25e-3, 1.25e-3   # one IF period after 0.25 ms settling (benches/compression.sp)
F_LO, A_LO = 50e3, 0.2
INNER = ["sp", "sn", "idp", "idn", "x", "y", "tail"]   # written after the CHANNEL vectors
N_RUNS = 5


def run():
    found = sorted(Path(p).name for p in glob.glob(str(benchio.run_dir() / "comp*.dat")))
    stray = [n for n in found if not re.fullmatch(r"comp\d+\.dat", n)]
    if stray:
        raise m.MeasureError(f"unexpected files in the run folder: {', '.join(stray)}")
    files = [str(benchio.run_dir() / f"comp{i}.dat") for i in range(N_RUNS)]
    if len(found) != N_RUNS or any(not Path(p).is_file() for p in files):
        raise m.MeasureError(f"{len(found)} amplitude runs found, comp0..comp{N_RUNS - 1}.dat expected")
    amps, gains, recs = [], [], []
    for p in files:
        rec = m.load_wrdata(p, benchio.CHANNEL + INNER)
        t = rec["t"]
        benchio.check_bias(rec, T0, T1, 1 / F_LO)
        m.lo_mean_ok(t, rec["loip"], rec["loin"], A_LO, T0, T1)
        m.lo_mean_ok(t, rec["loqp"], rec["loqn"], A_LO, T0, T1)
        g, vin, _ = benchio.if_gain(rec, T0, T1, source="generator", must_mix=False,
                                    run=Path(p).name)
        amps.append(vin)
        gains.append(20 * math.log10(g))
        recs.append(rec)
        print(f"# {Path(p).name}: vin {vin * 1e3:.2f} mV peak, gain {gains[-1]:.3f} dB")
    p1 = m.p1db(amps, gains)
    if p1 <= amps[1]:
        raise m.MeasureError(f"the 1 dB point ({p1 * 1e3:.2f} mV) is not above the second amplitude "
                             f"({amps[1] * 1e3:.2f} mV): the interpolation would span the small-signal run")
    near = min(range(len(amps)), key=lambda i: abs(amps[i] - p1))
    rec = recs[near]
    w = (rec["t"] >= T0) & (rec["t"] <= T1)
    benchio.emit("near_vin_mv", amps[near] * 1e3)
    for k in ("op", "on", "outp", "outn", "sp", "sn", "idp", "idn", "x", "y", "tail"):
        benchio.emit(f"{k}_min_v", rec[k][w].min())
        benchio.emit(f"{k}_max_v", rec[k][w].max())
    vdd = benchio.supply()
    benchio.emit("bleed_vsd_min_v", m.worst_min([vdd - rec[k][w].max() for k in ("op", "on")]))
    benchio.emit("gain_small_db", gains[0])
    benchio.emit("p1db_mv", p1 * 1e3)


if __name__ == "__main__":
    benchio.main(run)
