"""gain bench post script: conversion gain (dB) from the differential input
pins at 101 kHz to the buffered differential output at 1 kHz, and the supply
current averaged over the record. Prints gain_db and idd_ua, with diagnostics:
input amplitude, IF amplitude, 199/201 kHz residue, output extremes."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rakz import benchio, measure as m  # noqa: E402

T0, T1 = 0.5e-3, 2.5e-3      # record: 2 IF periods after 0.5 ms settling
F_LO = 50e3
A_LO = 0.2


def run():
    rec = m.load_wrdata(benchio.run_dir() / "gain.dat", benchio.CHANNEL)
    gain, vin, vif, bias = benchio.channel_gain(rec, T0, T1, F_LO, A_LO)
    benchio.emit_gain(rec, T0, T1, gain, vin, vif, bias)


if __name__ == "__main__":
    benchio.main(run)
