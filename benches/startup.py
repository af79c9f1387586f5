"""startup bench post script: bias start-up of the whole channel, board attached
(the design review, R4).

Reads from the run folder (SIGNOFF_DIR):
  startup_1us.dat    VDD ramp 0 -> vdd in 1 us at t = 0, 30 ms record:
                     NB VGM VLOB VLOT VCMREF and the six pins
  startup_100us.dat  VDD ramp in 100 us, 3 ms record: the five bias outputs
Prints (name = number):
  t_start_us         from the start of the 1 us ramp until every bias output is
                     within 1 % of its final value and stays there (final = the
                     last sample of the record); the row startup holds it to 20 us
  t_start_100us_us   the same for the 100 us ramp
  t_ready_ms         until every pin's DC (its mean over one LO period, 20 us = two
                     carrier periods) is within 1 % of its final mean and stays there
  vgm_pm_deg, vlob_pm_deg, vlot_pm_deg   phase margin of each bias-level buffer
                     (startup_loop_*.txt, from .ac at full supply: feedback
                     amplifiers, design review R4)
  and diagnostics: each output's own time, each final level, bias_alive = 1.
Fails (exit 1, with a message) on a missing, garbled or NaN file, a dead bias level
(outside the project's bias windows), or a record too short to give a final value
(the last value moved more than 0.1 % over the last 0.5 ms, or a pin's mean over
the last 5 ms), or a level buffer's phase margin below PM_MIN_DEG.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio  # noqa: E402
from rakz.measure import MeasureError, alive, load_wrdata, mean_over, settling_time  # noqa: E402

BIAS = ["nb", "vgm", "vlob", "vlot", "vcmref"]
PINS = ["inp", "inn", "loip", "loin", "loqp", "loqn"]
TOL = 0.01            # "within 1 % of its final value"
SETTLED = 0.1 * TOL   # a final value must not move by more than this share ...
T_BIAS_CHECK = 0.5e-3  # ... over the last 0.5 ms (bias outputs)
T_PIN_CHECK = 5e-3     # ... over the last 5 ms (pin means)
T_LO = 20e-6          # one LO period (50 kHz), two carrier periods (100 kHz)
T_GRID = 50e-6        # spacing of the pin-mean windows
LOOPS = ["vgm", "vlob", "vlot"]   # buffered bias levels
PM_MIN_DEG = 55.0     # least phase margin of a level buffer (as the CMFB row's)


def _value_at(t, y, tq):
    """y at time tq, linear between samples; tq must lie inside the record."""
    if not t[0] <= tq <= t[-1]:
        raise MeasureError(f"time {tq:.6g} s is outside the record [{t[0]:.6g}, {t[-1]:.6g}]")
    i = int(t.searchsorted(tq))
    if t[i] == tq:
        return float(y[i])
    return float(y[i - 1] + (y[i] - y[i - 1]) * (tq - t[i - 1]) / (t[i] - t[i - 1]))


def _check_settled(name, final, earlier, span):
    if abs(final - earlier) > SETTLED * abs(final):
        raise MeasureError(
            f"{name}: moved {final - earlier:.3g} V over the last {span * 1e3:g} ms of the "
            f"record (final {final:.6g} V): the record is too short to give a final value")


def bias_start(rec, run):
    """Start-up time (s, from t = 0) of each bias output and their final values,
    after the alive and record-length checks. Returns (times, finals)."""
    t = rec["t"]
    times, finals = {}, {}
    for name in BIAS:
        y = rec[name]
        final = float(y[-1])
        lo, hi = benchio.BIAS_WINDOWS[name]
        alive(f"{run}: {name}", final, lo, hi)
        _check_settled(f"{run}: {name}", final, _value_at(t, y, t[-1] - T_BIAS_CHECK), T_BIAS_CHECK)
        times[name] = settling_time(t, y, final, TOL, t_start=0.0)
        finals[name] = final
    return times, finals


def pin_ready(rec):
    """Time (s, from t = 0) at which each pin's mean over one LO period settles
    within 1 % of its final mean. Windows [tk - T_LO, tk] on a T_GRID grid."""
    t = rec["t"]
    n = int((t[-1] - t[0] - T_LO) / T_GRID)
    if n < 10:
        raise MeasureError(f"record of {(t[-1] - t[0]) * 1e3:.3g} ms is too short for the pin means")
    ends = [t[-1] - k * T_GRID for k in range(n, -1, -1)]
    times = {}
    for name in PINS:
        y = rec[name]
        means = [mean_over(t, y, te - T_LO, te, T_LO) for te in ends]
        final = means[-1]
        k_check = len(ends) - 1 - int(round(T_PIN_CHECK / T_GRID))
        if k_check < 0:
            raise MeasureError(f"record too short for the {T_PIN_CHECK * 1e3:g} ms settling check")
        _check_settled(f"pin {name} mean", final, means[k_check], T_PIN_CHECK)
        times[name] = settling_time(ends, means, final, TOL, t_start=ends[0])
        times[name] += ends[0]
    return times


def run():
    d = benchio.run_dir()
    r1 = load_wrdata(d / "startup_1us.dat", BIAS + PINS)
    r100 = load_wrdata(d / "startup_100us.dat", BIAS)
    t1, finals = bias_start(r1, "1 us ramp")
    t100, _ = bias_start(r100, "100 us ramp")
    tp = pin_ready(r1)
    pms = {k: benchio.read_print(d / f"startup_loop_{k}.txt", [f"{k}_pm_deg"])[f"{k}_pm_deg"]
           for k in LOOPS}
    benchio.emit("bias_alive", 1)
    for k in LOOPS:
        benchio.emit(f"{k}_pm_deg", pms[k])
    low = [k for k in LOOPS if pms[k] < PM_MIN_DEG]
    if low:
        raise MeasureError(f"level buffer {', '.join(low)}: phase margin "
                           f"{min(pms[k] for k in low):.1f} deg, below {PM_MIN_DEG:g} deg")
    for name in BIAS:
        benchio.emit(f"{name}_v", finals[name])
    for name in BIAS:
        benchio.emit(f"t_start_{name}_us", t1[name] * 1e6)
    benchio.emit("t_ready_in_ms", max(tp["inp"], tp["inn"]) * 1e3)
    benchio.emit("t_ready_lo_ms", max(tp[k] for k in PINS[2:]) * 1e3)
    benchio.emit("t_start_100us_us", max(t100.values()) * 1e6)
    benchio.emit("t_ready_ms", max(tp.values()) * 1e3)
    benchio.emit("t_start_us", max(t1.values()) * 1e6)


if __name__ == "__main__":
    benchio.main(run)
