# rakzdemod

rakzdemod is a SKY130 bioimpedance demodulator channel (the in-phase channel) for
a wearable patch chip, as transistor-level IP on the sky130A kit. A 100 kHz
excitation current crosses the skin; the channel demodulates the sense-electrode
voltage with a double-balanced **sub-harmonic** mixer whose two stacked switch
layers run on 0 deg and 90 deg LO at 50 kHz. Together they commutate the signal
at 100 kHz, but LO that leaks onto an electrode line mixes to 50 and 150 kHz
instead of to DC, where a fundamental-LO Gilbert demodulator turns it into an
offset that reads as tissue resistance. On the same bench this channel's
self-mixing offset is about 59 dB below that of its Gilbert variant. It runs
from one 1.62 to 1.98 V supply at -10 to 70 C, draws about 132 uA and converts
the carrier to baseband with 20 dB of gain.

This is the first cut: every analog block is transistors and every figure below
comes from the schematic with estimated wire loads. The drawn core, the
Verilog-A model and the datasheet are not built yet (`signoff/pending`).

## Block diagram

```
 electrodes -1nF- INP/INN --+-- rkz_pinbias (1 Mohm to VGM, 1 Mohm to VLOB/VLOT) --------+
                            +-> rkz_gm --IDP/IDN--> rkz_quad --OP/ON--> rkz_buf x2 --> OUTP/OUTN
 LO 50 kHz  -1nF- LOIP/LOIN (0/180 deg)  -> quad bottom layer (DC: VLOB)              |
            -1nF- LOQP/LOQN (90/270 deg) -> quad top layer    (DC: VLOT)              |
                  rkz_load (R_L || PMOS bleed, CM sense) <- PG - rkz_cmfb <- VCMS      |
                  rkz_ifcap (77 pF MIM across OP/ON)           ^ VCMREF                |
 rkz_bias (beta multiplier + start-up, buffered replica levels) -> NB, VGM, VLOB, VLOT, VCMREF
 rkz_core = rkz_gm + rkz_quad + rkz_load (the part to be drawn); rakzdemod = the whole channel
```

| cell | what it is |
|---|---|
| `rkz_gm` | nfet_01v8 pair 48/0.5, 3.2 kohm res_high_po degeneration, two 30 uA sinks |
| `rkz_quad` | bottom layer nfet_01v8_lvt 160/0.5 on LOI, top layer nfet_01v8 112/1 on LOQ |
| `rkz_load` | 86 kohm res_high_po loads, pfet_01v8_lvt 200/8 bleeds, 1 Mohm CM sense with 1 pF feed-forward |
| `rkz_cmfb` | five-transistor OTA, 5 pF Miller caps from PG to OP and ON |
| `rkz_ifcap` | six 12.85 pF MIM plates across the outputs |
| `rkz_buf` | nfet_01v8_lvt source follower 8/1, 10 uA sink |
| `rkz_bias` | beta multiplier (K = 4) with start-up, V_GS/R current, buffered replica levels |
| `rkz_pinbias` | six 1 Mohm res_high_po pin resistors |

## Results

Every locked row of `signoff/rakzdemod.limits.toml`, at the corners it names
(tt: 1.8 V, 27 C; ss: 1.62 V, -10 C, high R and C; ff: 1.98 V, 70 C, low R and C).
All figures are **schematic** (transistors, estimated wire loads), from
`signoff sim signoff/rakzdemod.toml BENCH --corner C` run on 2026-12-21 (offset:
`make mc SEED=7`, 30 mismatch samples at tt, the same day). `make test` on a clean
clone (`signoff run signoff/rakzdemod.toml`, 2026-12-21) gave the same figures,
its own 30 offset samples included, and ended in SIGNOFF OPEN: model_agree is the
one row not measured.

| row | figure | limit | tt | ss | ff |
|---|---|---|---|---|---|
| gain | gain.gain_db, dB | 18 to 22 | 20.17 | 20.73 | 19.13 |
| leak | leak.rejection_db, dB | >= 20 | 58.88 | 58.99 | 58.84 |
| offset | offset.vos_mv, mV, mean +/- 3 sigma of 30 samples | -5 to 5 | -1.45 to +1.30 (seed 7); -1.52 to +1.59 (signoff run) | (tt only) | (tt only) |
| p1db | compression.p1db_mv, mV peak differential | >= 50 (ss only) | - | 51.8 | - |
| idd | gain.idd_ua, uA | <= 180 (tt only) | 132.3 | (131.1, printed) | (134.6, printed) |
| cmfb_pm | cmfb.pm_deg, deg, worst of three frozen LO states | >= 55 | 80.9 | 82.0 | 79.8 |
| startup | startup.t_start_us, us | <= 20 | 2.84 | 3.00 | 2.73 |
| demod_tt | demod.gain_vv, V/V, signed | 7.943 to 12.589 (tt only) | 10.17 | - | - |
| demod | demod.gain_vv, V/V, signed | 7.943 to 12.589 | 10.17 | 10.87 | 9.02 |
| model_agree | model.gain_err_db, dB | -0.5 to 0.5 | not built (pending) | not built | not built |
| leak_stretch (stretch) | leak.rejection_db, dB | >= 30 | 58.88 | 58.99 | 58.84 |
| noise (stretch) | noise.vn_uvrms, uVrms, estimate | <= 5 | 4.02 | 4.00 | 4.18 |

The bias levels are buffered by feedback amplifiers; the startup bench measures
each buffer's phase margin on the whole channel and fails below 55 deg, so the
startup row carries it: VGM / VLOB / VLOT 75.0 / 75.0 / 75.1 deg at tt,
82.2 / 82.2 / 82.6 at ss, 68.8 / 69.0 / 68.4 at ff.

The stretch rows gate nothing. The self-mixing figure is input-referred by each
mode's own 1 kHz-IF gain; `make leak` prints both modes' offsets and gains, the
bench's floor and the ratio. The noise figure is an estimate from frozen-LO
`.noise` runs (ngspice has no periodic noise analysis), stated as such by its
bench.

## Use

The main job, every bench at the typical corner (or one corner, temperature or bench):

    make bench                       # CORNER=tt by default
    make bench CORNER=ss TEMP=-10 BENCH=compression

The test command (CI runs it through `.ci/run`): the measurement code's pytest
tests, then `signoff run` on each configuration in `signoff/`:

    make test

`make bench` also runs `bias`, the bias block's own bench (levels against their
replica targets, sag under the pin load, buffer step response), which no locked
row uses, so `signoff run` leaves it out. Also: `make leak` (both modes' offsets and the ratio), `make mc SEED=7` (offset
bench, 30 mismatch samples at that seed). `make layout`, `make pex`, `make model`
and `make datasheet` exist and stop with "not built yet".

## Tools

The project needs ngspice 45, the sky130A kit under `$PDK_ROOT`, Python 3 with
numpy and pytest, and `signoff`, the sign-off command of this machine, which
runs the benches at every corner and judges each figure against the locked
limits. Its last line is the verdict: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that fails is on the pending list
(`signoff/pending`), which is the state of this first cut.

## Layout of the repository

- `cells/` one SPICE subcircuit a block; `rkz_core.sp` and `rakzdemod.sp` are the
  levels above, included by the decks.
- `benches/` the board fixture `board.sp`, one ngspice deck a figure and its
  Python post script.
- `rakz/` measurement code (`measure.py`) and the post scripts' shared parts.
- `tests/` pytest tests of the measurement code and the post scripts.
- `signoff/` the configuration, the locked limits (an equal copy) and the pending list.
- `docs/` design notes (each design failure, its cause and fix) and the review table.
