"""startup_clk bench post script: start-up of the clocked channel.

Reads startup_clk.dat (VDD ramp 0 -> vdd in 1 us at t = 0; RSTN released at 10 us)
and prints:
  t_start_us    from the start of the ramp until every bias output (NB VGM VLOB VLOT
                VCMREF) and every driver level (VLOBH VLOBL VLOTH VLOTL) is within 1 %
                of its final value (its mean over the record's last LO period) and
                stays there
  phases_clk    CLK periods from RSTN's rise (VDD/2) to the first LOI edge at the
                gates (LOIP - LOIN rising through 0), after which the layers' signs,
                read in the middle of every CLK period to the record's end, follow
                the LO's 8-step cycle: LOI high 4 periods, LOQ the same 2 periods later
Fails on a missing or garbled file, a dead level, an LO that never starts, or one that
leaves its order.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio, measure as m  # noqa: E402

LEVELS = ["nb", "vgm", "vlob", "vlot", "vcmref", "vlobh", "vlobl", "vloth", "vlotl"]
RECORD = LEVELS + ["loip", "loin", "loqp", "loqn", "clk", "rstn"]
TOL = 0.01
T_LO = 20e-6
T_CLK = T_LO / 8
# signs of (LOI, LOQ) in the 8 CLK periods of one LO cycle, from LOI's rise
CYCLE = [(1, -1), (1, -1), (1, 1), (1, 1), (-1, 1), (-1, 1), (-1, -1), (-1, -1)]


def start_time(rec):
    """Time (s) by which every level is within TOL of its final mean and stays."""
    t = rec["t"]
    t1 = t[-1]
    worst = 0.0
    for k in LEVELS:
        final = m.mean_over(t, rec[k], t1 - T_LO, t1, T_LO)
        if k in benchio.BIAS_WINDOWS:
            m.alive(k, final, *benchio.BIAS_WINDOWS[k])
        worst = max(worst, m.settling_time(t, rec[k], final, TOL))
        benchio.emit(f"{k}_v", final)
    return worst


def phases(rec, vdd):
    """CLK periods from RSTN's rise to the first LOI edge, the order checked to the end."""
    t = rec["t"]
    rise = m.crossings(t, rec["rstn"], vdd / 2, rising=True)
    if rise.size != 1:
        raise m.MeasureError(f"RSTN rises {rise.size} times in the record, not once")
    loi, loq = rec["loip"] - rec["loin"], rec["loqp"] - rec["loqn"]
    first = m.crossings(t, loi, 0.0, rising=True, t0=rise[0])
    if first.size == 0:
        raise m.MeasureError("the LOI lines never rise after RSTN: the LO does not start")
    # the CLK edge that started the first LOI edge (the drivers take well under half a period)
    clk = m.crossings(t, rec["clk"], vdd / 2, rising=True, t0=first[0] - T_CLK / 2)
    mids = clk[:-1] + T_CLK / 2
    if mids.size < 8:
        raise m.MeasureError(f"only {mids.size} CLK periods after the first LOI edge: record too short")
    si = np.sign(np.interp(mids, t, loi))
    sq = np.sign(np.interp(mids, t, loq))
    for n, pair in enumerate(zip(si, sq)):
        if pair != CYCLE[n % 8]:
            raise m.MeasureError(f"CLK period {n} after the first LOI edge: layers' signs {pair}, "
                                 f"not {CYCLE[n % 8]}: the LO is out of order")
    return (first[0] - rise[0]) / T_CLK


def run():
    rec = m.load_wrdata(benchio.run_dir() / "startup_clk.dat", RECORD)
    vdd = benchio.supply()
    benchio.emit("t_start_us", start_time(rec) * 1e6)
    benchio.emit("phases_clk", phases(rec, vdd))


if __name__ == "__main__":
    benchio.main(run)
