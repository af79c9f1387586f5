# rakzdemod review table

The plan's design review found ten faults (R1 to R10), the review of the first
cut seven more (R11 to R17), the review of the signed channel six (R18 to R23, in
their own table), the review of the on-chip LO plan four (L1 to L4, with Q5 of the
review of the later steps, in their own table), and a second reading of the plan one
case (S1, at the end). Each row names what in this project answers it and the figure or test
that shows it closed, or says "open" and why. Figures are from ngspice 45 via
`signoff sim` (December 2026); R1 to R10 from the first cut's schematic, R11 on
from the channel with the drawn core extracted unless a figure says "schematic".
None is from the model; R5 is the model's own row.

| # | fault in the plan | fix in the project | shown by | state |
|---|---|---|---|---|
| R1 | static LO states cannot pass the LO coupling capacitors | `benches/board.sp`: held pairs DC-driven through their 1 kohm at V(VLOx) +/- A_LO read from the run's own .op, 1 nF bypassed in that run (`loi_hold`, `loq_hold`) | leak bench: held pair 0.3996 V apart (fails below 0.35 V); Gilbert gain 21.08 dB next to the channel's 20.17 dB at tt (fails beyond 1 dB); cmfb bench prints each frozen state's switch currents (29.1 / 0.0003 uA held, 14.5 / 14.5 uA at the crossing, tt) | closed |
| R2 | the 90 deg LO starts at its peak | every generator starts at its mean (cosine by TD = 3T/4, minus cosine by T/4); 1 nF LO coupling | every channel post script calls `measure.lo_mean_ok` on each running LO pair; `tests/test_measure.py` feeds a decaying offset (5 % of A_LO, both signs) that fails | closed |
| R3 | demod referred to the excitation, sign unchecked | `benches/demod.py`: signed in-phase step of V(INP) - V(INN) projected on the fundamental of sgn(LOI)*sgn(LOQ) from the same runs' LO pins; quadrature printed; quad wired so a positive in-phase input gives a positive output | `tests/test_measure.py` projections at 0 and +/-50 deg in both signs; demod_tt +10.17 V/V at tt (in-phase step 15.4 uV, quadrature -18.5 uV) | closed |
| R4 | bias start-up loaded by the pin networks | pin resistors 1 Mohm res_high_po (3,076 squares); every level buffered (OTA + pass device) so the pins' charging current never reaches a replica | bias bench: sag 0.04 to 0.06 % while the pin capacitors charge; startup bench: buffer phase margins 68.4 to 82.6 deg over tt, ss, ff (the bench fails below 55); startup bench with the board: t_start 2.7 to 3.0 us, t_ready 11 to 12.5 ms, 100 us ramp 84 to 95 us | closed |
| R5 | the model bench was circular | `benches/model.py`: GM and its compression from the core held in each switch state with its outputs shorted (extracted core, .dc), REFF and CEFF from a differential current injected at OP/ON (.ac), ABUF and ROUT of the followers (.ac), eta_sw of rkz_quad fed by rkz_gm through ammeters into its own load with the bench's sine LO (schematic); `model/rakzdemod.va` composes them (tanh commutation whose steering width reproduces eta_sw); no parameter comes from the channel's gain | model_agree -0.04 / 0.00 / +0.03 dB at ss / tt / ff (signoff sim model, 2026-12-22); the R_DEG-at-a-tenth fault moves the model's GM from 147 to 229 uS and its gain to 24.06 dB with the transistors (design notes, note 25); `tests/test_model.py`: known GM, REFF, eta and ABUF give the known gain, a missing or garbled block result fails | closed |
| R6 | CMFB OTA and bleeds have no headroom at ss | bleeds and OTA mirror in pfet_01v8_lvt at equal current density; OTA pair in nfet_01v8 (low tail) | cmfb bench at ss: least OTA V_DS - V_DSsat 191 mV, output CM error -0.16 mV; compression bench at ss prints the CMFB tail node at the 1 dB point | closed for the OTA; the compression bench prints the tail node, not every OTA device |
| R7 | the offset budget did not close | bleeds 1,600 um^2 each (2,400 since R17), top switches 112 um^2, followers 8 um^2, matched halves as separate instances | offset row met: -1.45 to +1.30 mV in the first cut (mean +/- 3 sigma of 30 samples, seed 7, tt); each block's share from runs with one block's mismatch at a time (`tools/offset_shares.py`, schematic, tt, 30 samples, seed 7): rkz_load 97 %, followers 16.5 %, top switch layer 9 %, the rest under 0.2 % (design notes, note 21) | closed |
| R8 | the ss headroom window did not hold the swing | follower nfet_01v8_lvt, sinks V_DSsat 0.075 V, VCMREF at the window's centre (1.17 V, flat), IF cap 77 pF (residue 5.8 % at ss) | compression bench at ss, at the run nearest the 1 dB point (55 mV): OP/ON 0.862 to 1.477 V, OUTP/OUTN 0.234 to 0.762 V, gm sinks' V_DS >= 0.203 V, bleeds' V_SD >= 0.143 V; p1db 51.8 mV | closed |
| R9 | CMFB compensation at PG to ground needs hundreds of pF | Miller caps 5 pF from PG to OP and to ON, 1 pF feed-forward caps across R_CM | cmfb_pm 79.8 to 82.0 deg at tt, ss, ff, crossover about 215 kHz, loop gain 64 to 70 dB; the right-half-plane zero is inside the .ac loop gain but not printed on its own | closed |
| R10 | a floor clamp can pass a missing injection | `benches/leak.py` proves each run's injection at INP (within a factor of 2 of 0.5 pF, the LO pin amplitude and the line impedance) and its 50/150 kHz (200 kHz for the Gilbert) lines at the output before it clamps; the floor is measured in every run | leak at tt: injections 119.0 uV against 120.9 uV expected, floor 1.1e-6 uV; `tests/test_measure.py`: clamped case, missing injection (0 and 1/10), NaN in both argument orders | closed |
| R11 | the leak bench cannot run under mismatch | `benches/leak.sp` / `leak.py`: each leak offset against the same sample's no-leak run; the floor is the no-leak run repeated at another time step (repeatability), no static offset in it | `tests/test_leak_post.py`: 2 mV / -3 mV static offsets with a 1.2 uV leak measure 40 dB; a 1.5 uV repeatability still fails; `make leak-mc SEED=7` (extracted, 2026-12-22): 9 of 10 samples measure, rejection 42.4 to 55.8 dB, mean - 3 sigma 36.5 dB; sample 70009 refused (repeatability 1.48 uV above the 1 uV limit), a listed miss | closed |
| R12 | the Gilbert-to-channel gain gap has no margin | eight attempts on the switch layers and their levels (design notes, note 15); cause traced to the top layer's LO transitions at 0.2 V a pin | gap 0.88 dB at tt, 0.977 dB at ff (extracted, leak bench); 0.83 to 0.97 dB at the 1.62 V crossings; the 1 dB check holds everywhere run | open: target 0.8 dB not met (`signoff/pending`, gilbert_gap) |
| R13 | benches read inside the core by device and inner net | IDP IDN X Y SP SN labelled in the core's top cell and named at rkz_core's level in the schematic; the cmfb bench's held-state check reads the LO pins and those nets (`benches/cmfb.py`); the noise bench classifies the core's devices by connectivity from the run's netlist (`rakz/netclass.py`) | every bench runs with the core extracted (`signoff/rakzdemod.toml` lists rkz_core with its layout); `tests/test_cmfb_post.py` (state not held, wrong sign, source not conducting), `tests/test_netclass.py` | closed |
| R14 | p1db has 3.6 % of margin | bleeds pfet_01v8_lvt 600/4 (design notes, note 12) | compression at ss: 62.4 mV (extracted, the sign-off run); at the 1.62 V crossings 55.5 to 87.1 mV (`docs/crossings.md`) | closed |
| R15 | decks repeat whole runs | compression, leak and cmfb as ngspice control loops over what changes, one save list each | the first cut's cells (with the inner nets named at the core's level) through the old and the new decks, schematic: compression at `sslow_162_m10` 41.15 mV both; leak at ff channel / Gilbert gain 19.129 / 20.124 dB and rejection 58.837 dB both; the cmfb deck also changed its method (Tian's, S1): 80.3 deg at tt against 80.9 deg; `tests/test_benchio.py` expands the loops and checks every file the scripts read | closed |
| R16 | the bleeds' share is not shown | `benches/share.sp`, `make share` (schematic operating point) | 74.5 % at tt, 84.2 % at ss, 61.7 % at ff; README block table; why it moves: design notes, note 20 | closed (within 5 points at tt) |
| R17 | p1db misses at a passives crossing | bleeds 600/4, R_DEG 2.81 kohm (design notes, note 12); the case is the row p1db_crossings of `crossings/crossings.toml` | 55.5 mV at slow transistors with low res and cap, 1.62 V, -10 C (extracted; 41.2 mV in the first cut) | closed |

## Review of the signed channel

Figures from `signoff sim` runs of 2026-12-22 on the extracted core (design notes,
notes 28 to 32), and from the clean-clone `.ci/run` that the README's test section
names.

| # | fault | fix in the project | shown by | state |
|---|---|---|---|---|
| R18 | CI fails on a clean clone at signoff's 30-minute run limit (leak 9 x 2.5 ms, compression 8 x 2.5 ms, offset 3 ms a sample) | each run only as long as its measurement needs: leak 2 x 1.25 ms gain runs and 7 x 0.4 ms DC runs with the LO pins started in steady state; compression 5 x 1.25 ms; demod 2 x 0.75 ms; offset 0.4 ms a sample (synchronous gain); model bench's held sweeps at 5 mV in two decks; the gain bench keeps its 2 ms record | old against new at one corner (design notes, note 28): p1db 62.3760 / 62.3761 mV (ss), demod 10.2453 / 10.2455 V/V (tt), offset 30 samples of seed 7 -1.921..+2.000 / -1.920..+1.998 mV (tt), the sign-off's own 30 -1.95..+2.01 / -1.9501..+2.0108 mV, leak gains and Gilbert offset to print precision (tt); the leak rejection 58.60 / 72.76 dB on purpose (note 29: the old figure held the LO pins' start-up residue); run times leak 705 / 149 s, compression 496 / 139 s, offset 78 / 12 s a sample; the whole `.ci/run` time in the README | closed |
| R19 | the datasheet names its runs by a machine folder | tools/datasheet.py names each run by configuration, signoff version, date and commit | `tests/test_datasheet.py`: a run in a git checkout is named by its commit (and says when tracked files differ), one outside a checkout says "commit not known", and neither page holds the folder's path; no machine path in a tracked file | closed |
| R20 | the quad departs from the specification without saying so | the README's block table and `signoff/pending` (key `quad_top_layer`, copied into the datasheet) state the nfet_01v8 top layer and why (design notes 2) | the pending row, printed by every sign-off run | open: the lvt top layer with its own replica is not tried yet; it waits for the step that redraws the blocks, and the clocked mode keeps today's nfet_01v8 top layer with its levels centred 0.1 V under VLOT (L2) |
| R21 | offset shares that add to 122 % | `tools/offset_shares.py` prints each share with its 1 sigma error and the spread of the shares' sum that chance leaves | 97 +/- 16 %, 16.5 +/- 5.9 %, 9.0 +/- 3.3 %: sum 122.7 %, 1.2 sigma from 100 % (+/-19 %); covariance shares 99.4 % (design notes, note 21); `tests/test_offset_shares.py` checks the formulas against a seeded Monte Carlo | closed |
| R22 | under mismatch the leak bench refuses a sample | trapezoidal integration in the leak deck (gear's truncation error moved a sample's DC with the step as about h^2); the 1 uV limit kept | `make leak-mc SEED=7`: all 10 samples measured, repeatability at most 0.244 uV (70009: 0.156 against 1.48 uV), mean - 3 sigma 34.35 dB (design notes, note 30) | closed for the measurement; the clocked LO did not remove the fall: `make leak-mc-clk SEED=7` (2026-12-23) worst 32.21 dB, mean - 3 sigma 20.09 dB, the cause in the core's mismatch (design notes, note 46); open in `signoff/pending` (leak_mismatch_clk) |
| R23 | the leak post script keeps its own copy of the board | the deck's .ac of the leaking pin's line to INP - INN at the run's operating point; the post script expects that times the pin's line | `tests/test_leak_post.py`: the deck's .ac block on a stub chip equals the nodal solution for two electrode networks; a changed electrode measures; a missing or garbled .ac value and a missing injection fail (design notes, note 31) | closed |

## Review of the on-chip LO plan

The clocked channel `rakzdemod_clk` and its configuration `signoff/clocked.toml` (limits
the project's own). Figures from its sign-off run in the clean-clone `.ci/run` of commit
d432b99 (2026-12-23; the core extracted, the drivers, levels and other blocks
schematic, the logic in Icarus through d_cosim), unless a figure names another run.

| # | fault in the plan | fix in the project | shown by | state |
|---|---|---|---|---|
| L1 | nothing fixed the excitation's phase to the commutation: after a reset the counter may start a CLK earlier or later and a free excitation read +G, 0, -G or 0 | rtl/rkz_lo.sv makes CREF = PH0 XOR PH2 from a flop of its own (high while sgn(LOI)*sgn(LOQ) is -1); the demod_clk bench starts its 100 kHz excitation at a CREF falling edge that a short run found, after each of two RSTN releases one CLK apart, and projects the input step on CREF's fundamental; its post script refuses an excitation that is not on a CREF edge of the run | demod_clk 11.85 / 12.26 / 10.87 V/V at tt / ss / ff, positive (the lower of the two instants; the two agree within 2e-4), the excitation's start 13.004 and 15.510 us (one CLK apart) at every corner; the gain on the gates' commutation beside it, 11.61 / 12.00 / 10.65; `tests/test_clk_post.py`: the projection at 0 and 60 deg in both signs, an excitation off the edge refused; the rtl bench checks CREF against PH0 and PH2 | closed |
| L2 | the top high level broke the plan's own headroom (VLOT + 0.2 V = 1.538 V at ss) | cells/rkz_lolev.sp: the top levels centred 0.1 V under VLOT (VLOTH = VLOT + 0.1 V, VLOTL = VLOT - 0.3 V), each level a regulator on its replica level with about 29 pF of bypass; the row lo_level_headroom | VLOTH 1.451 V at ss, 169.4 mV under VDD (row at least 150 mV); a level moves 0.01 / 0.01 / 0.02 mV 1 us after an edge (row lo_level_dip, under 1 mV); the regulators' phase margins at least 66.3 deg (lolev, loops broken at an OTA gate) | closed |
| L3 | a plain switch driver cannot match its edges over corners | cells/rkz_lodrv_b.sp and rkz_lodrv_t.sp: current-starved stages on the levels, rise and fall from one reference through level-shifted matched mirrors, kick capacitors for the quad's common-mode charge (design notes, notes 39 to 42); a top and a bottom variant | lodrv: edges 66.0 to 86.4 ns, crossing -1.14 / +2.17 / -0.81 mV, rise less fall delay at most 1.05 ns, each line's second harmonic at most -61.0 dBc, 1.01 uA static a driver at most; LOIP's own second harmonic in the gain run -63.0 / -61.3 / -63.9 dBc, the layers' skew -9.6 / -10.3 / -9.7 ns; the planted fault lodrv_half_pulldown (the bottom driver's pull-down at half its units) is caught by lo_delay_match | closed |
| L4 | the added benches would overrun CI | the clocked benches cut to their measurements (design notes, notes 45 and 47); demod_clk and leak_clk each a command bench that makes one ngspice process a transient (Icarus runs once in a process), at most four at once | the clean-clone `.ci/run`: 18 min 20 s, 109 min of CPU on 8 cores, the longest bench run 346 s (leak_clk at tt) | closed |
| Q5 | a larger pin-mode swing carried into the clocked levels breaks L2 again | the clocked drivers' amplitude is 0.2 V on both layers from rkz_lolev's own resistors, whatever the pin mode's top-layer swing | VLOTH - VLOTL 0.4 V by construction; headroom as L2 | closed |

## Second reading of the plan

| # | case | in this project | shown by | state |
|---|---|---|---|---|
| S1 | breaking the CMFB loop at PG (as the plan's bench table says) also cuts the Miller path through the caps inside rkz_cmfb, so the return ratio crosses where the Miller path dominates and hides the lag of VCMS: a loop with too little margin, or missing feed-forward caps, would pass | the cmfb bench never broke at PG: the first cut broke the VCMS wire (L/C break); it now breaks that wire between rkz_load's divider and the OTA gate by Tian's method with the Miller caps connected, in every frozen LO state (design notes, note 17) | cmfb_pm 81.3 deg at tt (extracted), every corner and crossing above 80 deg | closed: the case held for the plan's text, not for the bench |
