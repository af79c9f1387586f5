"""lodrv bench post script: the LO drivers and their levels in the clocked channel.

Reads lodrv.dat from the run folder (SIGNOFF_DIR): the four LO lines at the switch
gates, the four driver levels, the phases PH0 (bottom pair) and PH2 (top pair), the
level block's and each driver's supply current and the H level currents into the
drivers, the channel's supply current and its bias levels (benches/lodrv.sp).

The LO period is taken from PH0's own rising edges; the analysis runs over the
whole LO periods after START (start-up) to the last PH0 rising edge but one.

Prints (name = number), the rows' figures first:
  edge_min_ns, edge_max_ns  shortest and longest 10-90 % edge of the four lines,
                            between the line's own levels (their means)
  cross_mv                  level where LOP and LON of a pair cross, less the pair's
                            centre (VH + VL)/2 just before that edge: the crossing
                            furthest from its centre, signed
  delay_diff_ns             a line's mean rise delay less its mean fall delay (from
                            its phase's VDD/2 crossing to the line's centre level),
                            largest magnitude of the four lines
  h2_dbc                    second harmonic over fundamental of each line over the
                            whole periods, the largest of the four
  istatic_ua                a driver's static supply current (its VDD pin and its H
                            level, mean over the quiet 1.3 us before each LO edge,
                            the largest window), the larger driver
  level_headroom_mv         VDD less the highest level's mean
  level_dip_mv              largest move of a level 1 us after an LO edge (the pair's
                            crossing) against its value 0.3 us before it
  ilev_ua                   the level block's supply current less what the drivers
                            draw through their H levels, mean over whole periods
and for the datasheet each line's rise and fall times, its rise and fall delays
and second harmonic, each pair's crossings, each level's value, its largest
excursion within 1 us of an edge and its move 1 us after, each driver's static
current and the channel's supply current.
Fails (exit 1, with a message) on a missing, garbled or NaN record, a dead bias
(rakz.benchio's windows), a phase or a line that does not switch, fewer than
MIN_PERIODS whole periods after START, or an edge whose 1 us span leaves the record.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio  # noqa: E402
from rakz import edges  # noqa: E402
from rakz.measure import MeasureError, crossings, load_wrdata, mean_over, worst_abs, worst_max, worst_min  # noqa: E402

NAMES = ["loip", "loin", "loqp", "loqn", "vlobh", "vlobl", "vloth", "vlotl", "ph0", "ph2",
         "i_lev", "i_drvb", "i_drvt", "i_vhb", "i_vht", "idd",
         "nb", "vgm", "vlob", "vlot", "vcmref", "pg"]
# line, its complement, its phase, its pair's H and L levels, pair name
LINES = [("loip", "loin", "ph0", "vlobh", "vlobl", "loi", False),
         ("loin", "loip", "ph0", "vlobh", "vlobl", "loi", True),
         ("loqp", "loqn", "ph2", "vloth", "vlotl", "loq", False),
         ("loqn", "loqp", "ph2", "vloth", "vlotl", "loq", True)]
PAIRS = [("loi", "loip", "loin", "vlobh", "vlobl"), ("loq", "loqp", "loqn", "vloth", "vlotl")]
LEVELS = ["vlobh", "vlobl", "vloth", "vlotl"]
START = 20e-6        # start-up: the bias, the levels and the logic run by then
MIN_PERIODS = 3      # whole LO periods the analysis needs
AFTER = 1e-6         # a level's move is read this long after an edge
BEFORE = 0.3e-6      # ... against its value this long before the edge
QUIET = (1.5e-6, 0.2e-6)  # static window: from 1.5 us to 0.2 us before each LO edge


def window(rec, vdd):
    """(t0, t1, period): the whole LO periods from the first PH0 rising edge after
    START, ending at the last rising edge that leaves 1 us of record (each end
    1 us before its edge, so that no window end sits on an edge)."""
    t = rec["t"]
    up = crossings(t, rec["ph0"], vdd / 2, True, START, t[-1] - AFTER)
    if up.size < MIN_PERIODS + 1:
        raise MeasureError(f"{max(up.size - 1, 0)} whole LO periods after {START * 1e6:g} us, "
                           f"need {MIN_PERIODS}: the phases do not run or the record is short")
    n = up.size - 1
    period = (up[-1] - up[0]) / n
    if np.any(np.abs(np.diff(up) - period) > 1e-3 * period):
        raise MeasureError("PH0's periods differ by over 0.1 %: the LO is not steady")
    return up[0] - AFTER, up[-1] - AFTER, period


def run():
    d = benchio.run_dir()
    vdd = benchio.supply()
    rec = load_wrdata(d / "lodrv.dat", NAMES)
    t = rec["t"]
    t0, t1, period = window(rec, vdd)
    bias = benchio.check_bias(rec, t0, t1, period)
    lvl = {k: mean_over(t, rec[k], t0, t1, period) for k in LEVELS}

    out = {}
    edge_all, delay_diffs, h2s = [], [], []
    for line, _, ph, hi, lo, _, inv in LINES:
        rises, falls = edges.edge_times(t, rec[line], lvl[lo], lvl[hi], t0, t1)
        centre = 0.5 * (lvl[hi] + lvl[lo])
        d_rise, d_fall = edges.delays(t, rec[ph], vdd / 2, rec[line], centre, t0, t1, inverted=inv)
        h2 = edges.harmonic_dbc(t, rec[line], 1 / period, 2, t0, t1)
        out[line] = (rises, falls, d_rise, d_fall, h2)
        edge_all += list(rises) + list(falls)
        delay_diffs.append(float(np.mean(d_rise) - np.mean(d_fall)))
        h2s.append(h2)

    crosses, edge_times_all = {}, []
    for pair, p, n, hi, lo in PAIRS:
        tx, lv, sg = edges.cross_levels(t, rec[p], rec[n], t0, t1)
        centre = np.array([0.5 * (edges.value_at(t, rec[hi], x - BEFORE) + edges.value_at(t, rec[lo], x - BEFORE))
                           for x in tx])
        crosses[pair] = (lv - centre, sg)
        edge_times_all += list(tx)
    edge_times_all = np.sort(np.array(edge_times_all))
    cross_all = np.concatenate([c for c, _ in crosses.values()])
    cross_worst = float(cross_all[np.argmax(np.abs(cross_all))])

    dips, moves = {}, {}
    for k in LEVELS:
        dips[k] = edges.level_dips(t, rec[k], edge_times_all, AFTER, BEFORE)
        moves[k] = edges.level_moves(t, rec[k], edge_times_all, AFTER, BEFORE)

    static = {}
    for drv, iv, ih in (("b", "i_drvb", "i_vhb"), ("t", "i_drvt", "i_vht")):
        means = [mean_over(t, rec[iv] + rec[ih], te - QUIET[0], te - QUIET[1], QUIET[0] - QUIET[1])
                 for te in edge_times_all if te - QUIET[0] >= t0]
        if not means:
            raise MeasureError("no quiet window before an LO edge inside the analysis window")
        static[drv] = worst_max(means) * 1e6
    ilev = mean_over(t, rec["i_lev"] - rec["i_vhb"] - rec["i_vht"], t0, t1, period) * 1e6

    benchio.emit("bias_alive", 1)
    benchio.emit("edge_min_ns", worst_min(edge_all) * 1e9)
    benchio.emit("edge_max_ns", worst_max(edge_all) * 1e9)
    benchio.emit("cross_mv", cross_worst * 1e3)
    benchio.emit("delay_diff_ns", worst_abs(delay_diffs) * 1e9)
    benchio.emit("h2_dbc", worst_max(h2s))
    benchio.emit("istatic_ua", worst_max(static.values()))
    benchio.emit("level_headroom_mv", (vdd - worst_max(lvl.values())) * 1e3)
    benchio.emit("level_dip_mv", worst_abs(np.concatenate(list(moves.values()))) * 1e3)
    benchio.emit("ilev_ua", ilev)
    # for the datasheet
    benchio.emit("lo_period_us", period * 1e6)
    for line, (rises, falls, d_rise, d_fall, h2) in out.items():
        benchio.emit(f"{line}_rise_ns", np.mean(rises) * 1e9)
        benchio.emit(f"{line}_fall_ns", np.mean(falls) * 1e9)
        benchio.emit(f"{line}_delay_rise_ns", np.mean(d_rise) * 1e9)
        benchio.emit(f"{line}_delay_fall_ns", np.mean(d_fall) * 1e9)
        benchio.emit(f"{line}_h2_dbc", h2)
    for pair, (c, sg) in crosses.items():
        benchio.emit(f"{pair}_cross_up_mv", np.mean(c[sg > 0]) * 1e3)
        benchio.emit(f"{pair}_cross_down_mv", np.mean(c[sg < 0]) * 1e3)
    for k in LEVELS:
        benchio.emit(f"{k}_v", lvl[k])
        benchio.emit(f"{k}_dip_mv", worst_abs(dips[k]) * 1e3)
        benchio.emit(f"{k}_move_1us_mv", worst_abs(moves[k]) * 1e3)
    benchio.emit("istatic_b_ua", static["b"])
    benchio.emit("istatic_t_ua", static["t"])
    benchio.emit("idd_ua", bias["idd_ua"])


if __name__ == "__main__":
    benchio.main(run)
