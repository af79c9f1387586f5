"""gain_clk bench post script: the clocked channel's conversion gain (dB) from the
differential input pins at 101 kHz to the buffered differential output at 1 kHz,
its supply current over the record, and, from the same transient, the LO lines
at the switch gates: LOIP's own second harmonic (the leak's carrier), each
layer's duty and the skew between the layers' edges (LOQ lags LOI by a quarter
of the LO period by construction; the skew is what the gates add to it)."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio, measure as m  # noqa: E402

T0, T1 = 0.1e-3, 1.1e-3      # one IF period after 0.1 ms (design notes, note 47)
F_LO = 50e3
RECORD = benchio.CHANNEL + ["cref"]


def duty(t, dv, t0, t1):
    """Mean high time of dv (from each upward zero crossing to the next downward
    one, inside [t0, t1]) over the LO period."""
    up = m.crossings(t, dv, 0.0, rising=True, t0=t0, t1=t1)
    down = m.crossings(t, dv, 0.0, rising=False, t0=t0, t1=t1)
    high = [down[down > x][0] - x for x in up if (down > x).any()]
    if len(high) < 2:
        raise m.MeasureError("an LO differential does not switch in the record")
    return sum(high) / len(high) * F_LO


def skews(t, loi, loq, t0, t1):
    """Each LOQ crossing less the LOI crossing of the same direction a quarter period
    before it, less that quarter period (s): the layers' skew, one value an edge."""
    out = []
    for rising in (True, False):
        ti = m.crossings(t, loi, 0.0, rising, t0, t1)
        tq = m.crossings(t, loq, 0.0, rising, t0, t1)
        for x in ti:
            k = tq[(tq > x) & (tq < x + 0.5 / F_LO)]
            if k.size:
                out.append(k[0] - x - 0.25 / F_LO)
    if not out:
        raise m.MeasureError("no LOQ edge follows an LOI edge within half an LO period")
    return out


def run():
    rec = m.load_wrdata(benchio.run_dir() / "gain_clk.dat", RECORD)
    t = rec["t"]
    bias = benchio.check_bias(rec, T0, T1, 1 / F_LO)
    gain, vin, vif = benchio.if_gain(rec, T0, T1, must_mix=False)
    h1 = abs(m.dft(t, rec["loip"], F_LO, T0, T1))
    h2 = abs(m.dft(t, rec["loip"], 2 * F_LO, T0, T1))
    loi, loq = rec["loip"] - rec["loin"], rec["loqp"] - rec["loqn"]
    duties = [duty(t, loi, T0, T1), duty(t, loq, T0, T1)]
    sk = skews(t, loi, loq, T0, T1)
    benchio.emit("loip_h1_mv", h1 * 1e3)
    benchio.emit("loip_h2_dbc", 20 * math.log10(h2 / h1))
    benchio.emit("duty_loi_pct", 100 * duties[0])
    benchio.emit("duty_loq_pct", 100 * duties[1])
    benchio.emit("skew_ns", max(sk, key=abs) * 1e9)
    benchio.emit("skew_mean_ns", sum(sk) / len(sk) * 1e9)
    benchio.emit_gain(rec, T0, T1, gain, vin, vif, bias)


if __name__ == "__main__":
    benchio.main(run)
