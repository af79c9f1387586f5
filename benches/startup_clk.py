"""startup_clk bench post script: start-up of the clocked channel.

Reads startup_clk.dat (VDD ramp 0 -> vdd in 1 us at t = 0; RSTN released at 10 us)
and prints:
  t_start_us    from the start of the ramp until every bias output (NB VGM VLOB VLOT
                VCMREF) and every driver level (VLOBH VLOBL VLOTH VLOTL), each as its
                mean over every CLK period (a level dips for a fraction of a
                microsecond at each LO edge), is within 1 % of its final value (its
                mean over the record's last LO period) and stays there
  phases_clk    CLK periods from RSTN's rise (VDD/2) to the CLK edge from which the
                layers' signs at the gates, read in the middle of every CLK period to
                the record's end, follow the LO's 8-step cycle from LOI's rise (LOI
                high 4 periods, LOQ the same 2 periods later)
Fails on a missing or garbled file, a dead level, a level not settled by the end, an
LO that never runs in its order, or a record with under one LO cycle after that.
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
    """Time (s) by which every level's mean over each CLK period is within TOL of
    its final mean, and stays there."""
    t = rec["t"]
    t1 = t[-1]
    n = int((t1 - t[0]) // T_CLK)
    worst = 0.0
    for k in LEVELS:
        final = m.mean_over(t, rec[k], t1 - T_LO, t1, T_LO)
        if k in benchio.BIAS_WINDOWS:
            m.alive(k, final, *benchio.BIAS_WINDOWS[k])
        means = [m.mean_over(t, rec[k], t[0] + i * T_CLK, t[0] + (i + 1) * T_CLK, T_CLK) for i in range(n)]
        out = [i for i, v in enumerate(means) if abs(v - final) > TOL * abs(final)]
        if out and out[-1] == n - 1:
            raise m.MeasureError(f"{k}: its last CLK period's mean {means[-1]:.6g} V is not within "
                                 f"{100 * TOL:g} % of {final:.6g} V: not settled in the record")
        worst = max(worst, t[0] + (out[-1] + 1) * T_CLK if out else t[0])
        benchio.emit(f"{k}_v", final)
    return worst


def phases(rec, vdd):
    """CLK periods from RSTN's rise to the CLK edge from which the layers run in order."""
    t = rec["t"]
    rise = m.crossings(t, rec["rstn"], vdd / 2, rising=True)
    if rise.size != 1:
        raise m.MeasureError(f"RSTN rises {rise.size} times in the record, not once")
    loi, loq = rec["loip"] - rec["loin"], rec["loqp"] - rec["loqn"]
    clk = m.crossings(t, rec["clk"], vdd / 2, rising=True, t0=rise[0])
    mids = clk[:-1] + T_CLK / 2
    pairs = list(zip(np.sign(np.interp(mids, t, loi)), np.sign(np.interp(mids, t, loq))))
    start = None
    for n0 in range(len(pairs)):
        if pairs[n0] == CYCLE[0] and all(p == CYCLE[(i - n0) % 8] for i, p in enumerate(pairs[n0:], n0)):
            start = n0
            break
    if start is None:
        raise m.MeasureError("the layers' signs never follow the LO's cycle to the record's end: "
                             "the LO is out of order")
    if len(pairs) - start < 8:
        raise m.MeasureError(f"only {len(pairs) - start} CLK periods in order before the record ends: "
                             "record too short")
    return (clk[start] - rise[0]) / T_CLK


def run():
    rec = m.load_wrdata(benchio.run_dir() / "startup_clk.dat", RECORD)
    vdd = benchio.supply()
    benchio.emit("t_start_us", start_time(rec) * 1e6)
    benchio.emit("phases_clk", phases(rec, vdd))


if __name__ == "__main__":
    benchio.main(run)
