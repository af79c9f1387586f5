"""gain bench post script: conversion gain (dB) from the differential input
pins at 101 kHz to the buffered differential output at 1 kHz, and the supply
current averaged over the record. Prints gain_db and idd_ua, with diagnostics:
input amplitude, IF amplitude, 199/201 kHz residue, output extremes."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio, measure as m  # noqa: E402

T0, T1 = 0.5e-3, 2.5e-3      # record: 2 IF periods after 0.5 ms settling
F_LO = 50e3
A_LO = 0.2


def run():
    rec = m.load_wrdata(benchio.run_dir() / "gain.dat", benchio.CHANNEL)
    t = rec["t"]
    gain, vin, vif, bias = benchio.channel_gain(rec, T0, T1, F_LO, A_LO)
    vout = rec["outp"] - rec["outn"]
    res = max(abs(m.dft(t, vout, f, T0, T1)) for f in (199e3, 201e3)) / vif
    benchio.emit("vin_mv", vin * 1e3)
    benchio.emit("vif_mv", vif * 1e3)
    benchio.emit("residue_pct", 100 * res)
    w = (t >= T0) & (t <= T1)
    for k in ("op", "on", "outp", "outn"):
        benchio.emit(f"{k}_min_v", rec[k][w].min())
        benchio.emit(f"{k}_max_v", rec[k][w].max())
    for k in ("nb", "vgm", "vlob", "vlot", "vcmref", "pg"):
        benchio.emit(f"{k}_v", bias[k])
    benchio.emit("gain_db", 20 * math.log10(gain))
    benchio.emit("idd_ua", bias["idd_ua"])


if __name__ == "__main__":
    benchio.main(run)
