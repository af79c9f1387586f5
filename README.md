# rakzdemod

rakzdemod is a SKY130 bioimpedance demodulator channel (the in-phase channel) for
a wearable patch chip, as transistor-level IP on the sky130A kit. A 100 kHz
excitation current crosses the skin; the channel demodulates the sense-electrode
voltage with a double-balanced **sub-harmonic** mixer whose two stacked switch
layers run on 0 deg and 90 deg LO at 50 kHz. Together they commutate the signal
at 100 kHz, but LO that leaks onto an electrode line mixes to 50 and 150 kHz
instead of to DC, where a fundamental-LO Gilbert demodulator turns it into an
offset that reads as tissue resistance. On the same bench this channel's
self-mixing offset is 43.6 dB below that of its Gilbert variant in the worst of
ten mismatch samples at tt (mean 52.4 dB), and 72.1 to 72.8 dB below it at the
three corners without mismatch. It runs from one 1.62 to 1.98 V supply at -10 to
70 C, draws about 131 uA and converts the carrier to baseband with 20 dB of gain.

Every analog block is transistors. The core (transconductor, switch quad, loads
and bleeds) is drawn in Magic from the kit's device generators, passes DRC and
LVS, and is extracted back into the channel: every figure below comes from the
channel with the drawn core extracted (C only) and the other blocks as
schematics with estimated wire loads. A Verilog-A model (`model/rakzdemod.va`,
compiled with OpenVAF; the LO phases are analog inputs, no events) takes its
parameters from block runs at each corner and agrees with the extracted channel's
gain within 0.05 dB; it carries the long records (respiration, linearity, carrier
and LO sweeps). The datasheet is `docs/datasheet.md`.

## Block diagram

```
 electrodes -1nF- INP/INN --+-- rkz_pinbias (1 Mohm to VGM, 1 Mohm to VLOB/VLOT) --------+
                            +-> rkz_gm --IDP/IDN--> rkz_quad --OP/ON--> rkz_buf x2 --> OUTP/OUTN
 LO 50 kHz  -1nF- LOIP/LOIN (0/180 deg)  -> quad bottom layer (DC: VLOB)              |
            -1nF- LOQP/LOQN (90/270 deg) -> quad top layer    (DC: VLOT)              |
                  rkz_load (R_L || PMOS bleed, CM sense) <- PG - rkz_cmfb <- VCMS      |
                  rkz_ifcap (77 pF MIM across OP/ON)           ^ VCMREF                |
 rkz_bias (beta multiplier + start-up, buffered replica levels) -> NB, VGM, VLOB, VLOT, VCMREF
 rkz_core = rkz_gm + rkz_quad + rkz_load (drawn: layout/); rakzdemod = the whole channel
```

The clocked mode, `rakzdemod_clk` (cells/rakzdemod_clk.sp): the same channel with the
LO made on chip from a 400 kHz clock, beyond the specification (the architecture's
"Beyond the specification"); the pin-mode channel above stays as specified.

```
 CLK 400 kHz, RSTN --> rkz_lo (rtl/rkz_lo.sv: Johnson counter, 8 phases of 50 kHz) --> CREF (100 kHz)
                          | PH0/PHN0 (0 deg)            | PH2/PHN2 (90 deg)
                          v                             v
                   rkz_lodrv_b --LOIP/LOIN-->   rkz_lodrv_t --LOQP/LOQN--> quad top layer
                     ^ VLOBH/VLOBL       quad bottom layer   ^ VLOTH/VLOTL
                   rkz_lolev (levels VLOB +/- 0.2 V, VLOT + 0.1 / - 0.3 V) <- VLOB, VLOT, NB of rkz_bias
 electrodes -1nF- INP/INN -- rkz_inbias (1 Mohm to VGM) -> rkz_core, rkz_cmfb, rkz_ifcap, rkz_buf x2 as above
```

| cell | what it is |
|---|---|
| `rkz_gm` | nfet_01v8 pair 48/0.5, R_DEG 2.81 kohm res_high_po (two 4.9 um units), two 30 uA sinks |
| `rkz_quad` | bottom layer nfet_01v8_lvt 160/0.5 on LOI, top layer nfet_01v8 112/1 on LOQ. The top layer departs from the specification, which names nfet_01v8_lvt for both layers: lvt top devices in weak inversion while they cross cost the Gilbert comparison 1.46 dB (design notes 2); listed in `signoff/pending` as `quad_top_layer` |
| `rkz_load` | R_L 86.0 kohm res_high_po (ten 36.11 um stripes; 85.95 kohm at tt, kit model), pfet_01v8_lvt 600/4 bleeds carrying 74.5 % of a side's current at tt (84.2 % at ss, 61.7 % at ff: `make share`, schematic), 1 Mohm CM sense with 1 pF feed-forward |
| `rkz_cmfb` | five-transistor OTA, 5 pF Miller caps from PG to OP and ON |
| `rkz_ifcap` | six 12.85 pF MIM plates across the outputs |
| `rkz_buf` | nfet_01v8_lvt source follower 8/1, 10 uA sink |
| `rkz_bias` | beta multiplier (K = 4) with start-up, V_GS/R current, buffered replica levels |
| `rkz_pinbias` | six 1 Mohm res_high_po pin resistors |
| `rkz_core` (drawn) | rkz_gm, rkz_quad and rkz_load stacked on one axis, 129.6 x 225.5 um (29,209 um^2 by signoff), 2,235 fF of extracted wiring capacitance (`make pex`); DRC zero (KLayout deck and Magic), LVS match; plot: docs/rkz_core.png |
| `rkz_lo` (clocked mode) | rtl/rkz_lo.sv: four-stage self-correcting Johnson counter on CLK (400 kHz), RSTN released through two flops; PH[3:0], PHN[3:0] and CREF = PH0 XOR PH2, each a flop's output; 34 sky130_fd_sc_hd cells routed by flow/ |
| `rkz_lodrv_b`, `rkz_lodrv_t` (clocked mode) | one driver a layer: each line a current-starved stage on its levels (PMOS source from VH, NMOS sink to VL, behind switches), rise and fall from one 0.4 uA reference through level-shifted mirror diodes, kick capacitors for the quad's common-mode charge; the top variant's N side in a p-well at VL |
| `rkz_lolev` (clocked mode) | the drivers' levels VLOB +/- 0.2 V and VLOT + 0.1 / - 0.3 V: four regulators (OTA and pass device; H levels source, L levels sink), each level less I_A x R_A held at its replica level, about 29 pF of MOS bypass a level |
| `rkz_inbias` (clocked mode) | the two 1 Mohm input resistors of rkz_pinbias (no LO pins) |

## Results

The datasheet's summary: every locked row of `signoff/rakzdemod.limits.toml` and
`signoff/core.limits.toml` at the corners it names, with its source and run. The
whole datasheet is `docs/datasheet.md` (pins, conditions, self-mixing per corner
and under mismatch, the LO the channel needs, noise, start-up, the drawn core,
crossings, the model and its long records, open items).

<!-- summary: generated by make datasheet (tools/datasheet.py); do not edit by hand -->

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| gain | 18 to 22 dB | 20.23 | 20.61 | 19.35 | extracted core (A) |
| leak | >= 20 dB | 72.76 | 72.72 | 72.06 | extracted core (A) |
| offset | -5 to 5 mV, mean +/- 3 sigma of 30 samples | -1.95 to +2.01 | - | - | extracted core (A) |
| p1db | >= 50 mV (ss only) | - | 62.38 | - | extracted core (A) |
| idd | <= 180 uA (tt only) | 131.15 | (128.78) | (134.42) | extracted core (A) |
| cmfb_pm | >= 55 deg | 81.33 | 82.51 | 80.12 | extracted core (A) |
| startup | <= 20 us | 2.85 | 2.99 | 2.68 | extracted core (A) |
| demod_tt | 7.943 to 12.589 V/V (tt only) | 10.25 | (10.72) | (9.25) | extracted core (A) |
| demod | 7.943 to 12.589 V/V | 10.25 | 10.72 | 9.25 | extracted core (A) |
| model_agree | -0.5 to 0.5 dB | 0.00 | -0.04 | 0.03 | model vs extracted core (A) |
| leak_stretch (stretch) | >= 30 dB | 72.76 | 72.72 | 72.06 | extracted core (A) |
| noise (stretch) | <= 5 uVrms | 3.90 | 3.89 | 4.04 | extracted core (A) |
| core_gain (`signoff/core.toml`) | 18 to 22 dB | 20.23 | 20.61 | 19.35 | extracted core (B) |

The clocked mode, `rakzdemod_clk` (sign-off run C, `signoff/clocked.toml`, 2026-12-23, verdict PASS; its limits are the project's own, not locked; a row not met says so beside its name):

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| rtl_failures | <= 0 count (tt only) | 0.00 | - | - | RTL (Icarus) (C) |
| flow_setup_slow | >= 0 ns (tt only) | 2497.50 | - | - | routed layout (flow) (C) |
| flow_hold_slow | >= 0 ns (tt only) | 0.50 | - | - | routed layout (flow) (C) |
| flow_setup_fast | >= 0 ns (tt only) | 2499.24 | - | - | routed layout (flow) (C) |
| flow_hold_fast | >= 0 ns (tt only) | 0.17 | - | - | routed layout (flow) (C) |
| flow_cells | <= 99 count (tt only) | 34.00 | - | - | routed layout (flow) (C) |
| flow_drc | <= 0 count (tt only) | 0.00 | - | - | routed layout (flow) (C) |
| flow_lvs | <= 0 count (tt only) | 0.00 | - | - | routed layout (flow) (C) |
| lo_edge_min | >= 20 ns | 66.78 | 66.05 | 68.18 | extracted core (C) |
| lo_edge_max | <= 200 ns | 86.00 | 86.23 | 86.40 | extracted core (C) |
| lo_cross | -5 to 5 mV | -1.14 | 2.17 | -0.81 | extracted core (C) |
| lo_delay_match | <= 10 ns | 0.53 | 1.05 | 0.32 | extracted core (C) |
| lo_h2 | <= -56 dBc | -62.60 | -61.01 | -63.57 | extracted core (C) |
| lo_static | <= 2 uA | 1.00 | 1.01 | 0.98 | extracted core (C) |
| lo_level_headroom | >= 150 mV | 396.29 | 169.36 | 624.18 | extracted core (C) |
| lo_level_dip | <= 1 mV | 0.01 | 0.01 | 0.02 | extracted core (C) |
| lo_level_pm | >= 55 deg | 67.11 | 66.29 | 68.55 | schematic (C) |
| lo_levels_current | <= 10 uA | 5.56 | 5.46 | 5.63 | extracted core (C) |
| gain_clk | 18 to 22 dB | 21.28 | 21.56 | 20.54 | extracted core (C) |
| demod_clk | 7.943 to 12.589 V/V | 11.85 | 12.26 | 10.87 | extracted core (C) |
| leak_clk | >= 45 dB | 52.71 | 51.84 | 53.38 | extracted core (C) |
| gap_clk | <= 0.5 dB | 0.00 | 0.00 | 0.00 | extracted core (C) |
| idd_clk | <= 150 uA (tt only) | 138.83 | (136.39) | (142.13) | extracted core (C) |
| startup_clk_phases | <= 8 CLK | 2.20 | 2.20 | 2.20 | extracted core (C) |
| startup_clk_bias | <= 20 us | 5.00 | 12.50 | 5.00 | extracted core (C) |

Figures from sign-off run A (`signoff/rakzdemod.toml`, 2026-12-23) and B (`signoff/core.toml`, 2026-12-23). "extracted core": rkz_core's C-only extraction in the channel, the other blocks schematic. A figure in parentheses is printed by the row's bench at a corner the row does not hold. "not in this run": the row's bench gave no figure in the run (`signoff/pending`). The whole datasheet, with every figure's run: `docs/datasheet.md`.

<!-- end of the generated summary -->

The stretch rows gate nothing. The self-mixing figure is input-referred by each
mode's own 1 kHz-IF gain; `make leak` prints both modes' offsets and gains, the
bench's floor (its repeatability) and the ratio. The Gilbert variant's gain
stands 0.88 / 0.81 / 0.98 dB above the channel's at tt / ss / ff: inside the leak bench's 1 dB
check, not inside the design review's 0.8 dB margin target (`signoff/pending`,
`docs/design-notes.md` note 15). The noise figure is an estimate from frozen-LO
`.noise` runs (ngspice has no periodic noise analysis), stated as such by its
bench. The total is referred to the input by the frozen states' gain (the last
column of the datasheet's noise table). That gain assumes hard switching and
stands about 1 dB above the conversion gain of the gain row (each corner's
difference beside that table), so the estimate errs low. The start-up row
carries the bias-level buffers' stability: the startup bench fails below 55 deg
(the VGM / VLOB / VLOT buffers 75.0 / 75.0 / 75.1 deg at tt, 82.2 / 82.2 / 82.6
at ss, 68.8 / 69.0 / 68.4 at ff).

Recorded runs outside CI:
- `make leak-mc SEED=7` (2026-12-22, extracted): the leak bench over 10 mismatch
  samples at tt. All 10 measured: rejection 43.6 to 63.2 dB, mean 52.4 dB,
  mean - 3 sigma 34.4 dB (the channel's self-mixing offset -0.79 to +0.42 uV
  against the Gilbert variant's 117.9 to 120.3 uV; static offsets up to 1.2 mV
  drop out; the bench's repeatability 0.24 uV at most, against its 1 uV limit:
  design notes, note 30). The nominal run: 72.8 dB, of which about 2 dB is the
  bench's start-up floor (note 29). This is the figure to set beside a measured
  LO-to-RF isolation.
- `make mc SEED=7`: the offset bench over 30 mismatch samples of seed 7 (samples
  70001 to 70030; the sign-off run draws its own 30, samples 1 to 30).
- `make offset-shares SEED=7` (2026-12-22, schematic, 30 samples): rkz_load carries
  97 +/- 16 % of the offset variance (covariance share 88 +/- 8 %), the followers
  16.5 +/- 5.9 % (10.8 +/- 7.4 %), the top switch layer 9.0 +/- 3.3 % (1.5 +/- 5.7 %);
  the variance shares add up to 123 %, within the +/-19 % that 30 samples leave
  (design notes, note 21).
- `make leak-mc-clk SEED=7` (2026-12-23, extracted core, the clocked channel's other
  blocks schematic): the clocked leak bench over 10 mismatch samples of seed 7 at tt. All
  10 measured: rejection 32.2 to 56.2 dB, mean 42.6 dB, mean - 3 sigma 20.1 dB (the
  channel's offsets -4.77 to +3.16 uV against the Gilbert variant's 180 to 198 uV):
  about 10 dB under the pin mode's, where square LO was expected to do better. The
  core's mismatch turns the clocked LO's leak into DC (design notes, note 46); an open
  item in `signoff/pending` (leak_mismatch_clk).
- `make crossings` (2026-12-22, extracted): each block's shortest bench at nine
  crossings of the specified ranges; every row met there; table in
  `docs/crossings.md`.
- `make model` at tt, ss and ff (2026-12-22; model against the extracted
  channel): the model's gain less the transistors' -0.04 / +0.00 / +0.03 dB at
  ss / tt / ff on the gain bench's record; the model runs that record 160 to 220
  times faster (each the wall time of one ngspice run in the same bench run, with
  other runs beside it; the datasheet's model table gives each corner's).
- On the model, each with its record in `docs/records/` and its plot in
  `docs/plots/` (2026-12-22): `make respiration` (8 s, R_e moving 0.5 ohm at
  0.25 Hz and 0.05 ohm at 1.25 Hz: both recovered within 0.05 % of what the demod
  step predicts), `make linearity` (1 dB point at ss 62.6 mV on the model, 62.5 mV
  on the extracted channel's points beside it), `make carrier` (IF bandwidth
  13.8 kHz; the third-harmonic response at 299/301 kHz 16 dB below the main one),
  `make lo` (gain within 1 dB of its 0.2 V value from 0.15 to 0.4 V of LO a pin;
  self-mixing rejection falls about 20 dB a decade of LO second harmonic, 39 dB at
  1 %: the model's commutation and input leakage path only).

## Use

The main job, every bench of both modes at the typical corner side by side, each
in its own run folder under build/bench/ (or one corner, temperature or bench): the
pin mode's benches through `signoff/rakzdemod.toml`, the clocked channel's (`lodrv`,
`lolev`, `gain_clk`, `demod_clk`, `leak_clk`, `startup_clk`, and the logic's `rtl`
and `flow`) through `signoff/clocked.toml`:

    make bench                       # CORNER=tt by default, JOBS=6 at once
    make bench CORNER=ss TEMP=-10 BENCH=compression
    make bench CORNER=ff BENCH="gain_clk leak_clk"

The benches simulate the drawn core, so build its GDS first (`make gds`, or
`make layout` for the GDS and its plot docs/rkz_core.png); the clocked benches also
need the logic compiled for Icarus (`make vvp`, build/rtl/rkz_lo.vvp), which
`make bench` builds when it is missing. Icarus runs once in an ngspice process, so a
clocked bench that needs several transients (demod_clk, leak_clk) is a command bench
that makes one process a run (rakz/multirun.py, design notes, note 34).

The test command (CI runs it through `.ci/run`): the measurement code's pytest
tests, the model and the logic compiled, the core's GDS from its scripts, then
`signoff run` on each configuration in `signoff/` (the clocked channel, the drawn
core, then the pin-mode channel):

    make test

Its time: `.ci/run` on a clean clone (`git clone`, empty HOME, 8 cores, nothing else
running; commit d432b99, 2026-12-23) took 18 min 20 s of wall time and 109 min of CPU
time, SIGNOFF PASS for all three configurations. Inside it the clocked channel's spec
check took 485 s and its planted faults 59 s, the core's configuration about 1.5 min,
the pin-mode channel's spec check 309 s and its faults 122 s. The longest single bench
run was leak_clk at tt, 346 s (then leak_clk at ss 331 s, demod_clk at ff 324 s); each
run's time is the span of its run folder's files. (The run before, on commit ea58cc1,
took 24 min 25 s with gain_clk and leak_clk runs of 12 to 14 min: design notes, note 47.)
On a 2-core machine of this speed the same CPU time gives about 55 min, over CI's
30 minutes: CI wants the 8 cores.
What each bench runs and why it is long enough: design notes, note 28.

Also: `make leak` (both modes' offsets and the ratio), `make mc SEED=7` (offset
bench, 30 mismatch samples), `make leak-mc SEED=7` (leak bench, 10 mismatch
samples at tt, each sample's rejection, the worst and mean - 3 sigma),
`make offset-shares SEED=7`, `make share`, `make crossings`, `make layout`,
`make pex` (extraction and the core's wiring capacitance). `make bench` also runs
`bias`, the bias block's own bench, which no locked row uses.

The clocked mode: `make leak-mc-clk SEED=7` (the clocked leak bench over 10
mismatch samples at tt, recorded in docs/records/leak_mc_clk.csv beside the pin
mode's); the logic alone: `make rtl` (its Icarus bench), `make flow` (rkz_lo through
OpenROAD-flow-scripts on sky130hd in build/flow, timing at the slow and fast corners,
DRC and LVS), `make docs/rkz_lo.png` (the routed layout's plot).

The model: `make osdi` compiles it; `make model [CORNER=tt]` runs the model bench
(the block runs, the parameters, the card build/model/card_CORNER.sp, the model's
gain and the transistors' on the gain bench's 2.5 ms record, and the time of each
in one run). The long records on the model, outside CI: `make respiration`,
`make linearity`, `make carrier`, `make lo` (each writes its record in
docs/records/ and its plot in docs/plots/). `make datasheet` writes
docs/datasheet.md and its plots from a finished sign-off run
(`DATASHEET_RUN=build/signoff` by default) and those records.

## Tools

The project needs ngspice 45 (with XSPICE's d_cosim and Icarus's ivlng library),
Icarus Verilog 13, OpenVAF, Magic, netgen and KLayout (with its Python module,
`$PYTHON_EXE`), Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts under
`$FLOW_HOME` (platform sky130hd), the sky130A kit under `$PDK_ROOT`, Python 3 with
numpy, matplotlib and pytest, and `signoff`, the sign-off command of this machine, which draws nothing:
it runs the benches at every corner, checks the drawn core (DRC, LVS, extraction)
and judges each figure against the locked limits. Its last line is the verdict:
only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that
fails is on the pending list (`signoff/pending`), which is the channel's state now.

## Layout of the repository

- `cells/` one SPICE subcircuit a block; `rkz_core.sp`, `rakzdemod.sp` and
  `rakzdemod_clk.sp` (the clocked channel) are the levels above, included by the decks.
- `rtl/` the LO logic `rkz_lo.sv`, its Icarus bench and the bench's runner; `flow/`
  its OpenROAD-flow-scripts configuration, constraints and the flow's runner.
- `layout/` the core's Magic scripts, one a block and one for the core, and the
  plot and wiring-capacitance scripts.
- `benches/` the board fixture `board.sp` (and `board_clk.sp`, its clock and reset
  for the clocked channel), the logic's d_cosim wrapper `rkz_lo.sp` and the Gilbert
  variant's stand-in for it, one ngspice deck a figure and its Python post script.
- `rakz/` measurement code (`measure.py`), the post scripts' shared parts, the
  netlist classifier, and the side-by-side run driver.
- `model/` the Verilog-A model; `benches/model.py` its bench (block runs, card, agreement).
- `crossings/` the crossings configuration and its driver; `tools/` the offset-share
  run, the long records on the model (`tools/longrec/`) and the datasheet generator.
- `tests/` pytest tests of the measurement code and the post scripts; `tests/faults/`
  the planted faults (patches) that `signoff run` applies to a copy.
- `signoff/` the configurations, the locked limits (equal copies) and the pending list.
- `docs/` the datasheet (generated) and its plots, the records of runs outside CI
  (`docs/records/`), design notes (each design failure, its cause and fix), the
  review table, the crossings table and the layout plot.
