# rakzdemod design notes

Each design failure met while building the channel: what was seen, its cause and
the fix. Figures are from ngspice 45 through `signoff sim CONFIG BENCH --corner C`
(December 2026). Up to "Corners, mismatch, crossings and the drawn core" they are
from the schematic of the first cut; in that section each figure says whether it
is from the schematic (`--schematic`, or before the core was drawn) or from the
channel with the drawn core extracted ("extracted"). None is from a model.

## Departures from the plan

- **Top switch layer in nfet_01v8, not nfet_01v8_lvt.** See "Gilbert gain gap"
  below. VLOT is made from a replica of the new device, so the top switches'
  common source X still sits at 0.62 V at a crossing; VLOT itself is about
  0.12 V higher than with lvt (1.30 V at tt, 1.34 V at ss).
- **rkz_pinbias has a VSS port.** The architecture's port list has none, but
  the res_high_po body terminal must go somewhere; the pin resistors sit over
  the substrate. rkz_load's resistors have their body on VDD (over an n-well)
  and keep the planned ports.
- **Bias levels are buffered** (a five-transistor OTA and a PMOS pass device per
  level, Miller compensated), the alternative the design review, R4 names:
  each buffer's phase margin is measured on the whole channel by the startup
  bench (68.4 to 82.6 deg over tt, ss, ff), whose post script fails below
  55 deg, so the startup row carries the buffers' stability. (A first try bounded
  them with [[goal]] entries: in a configuration of kind models a goal can only
  name the rows' figures, and the sign-off run failed with "measured no figure
  startup.vgm_pm_deg".)
- **VCMREF = 1.17 V** from its own offset node, not "VLOT + a little": with the
  nfet_01v8 top layer and the measured levels, the output window at ss,
  -10 C, 1.62 V runs from about 0.86 V (X at an LO peak plus the top switch's
  V_DS) to about 1.48 V (the bleed's V_SD); its centre is the top switches'
  crossing level (0.62 V, flat over corners by construction) plus 0.55 V.
- **IF capacitor 77 pF** (six 12.85 pF MIM plates) instead of about 55 pF: see
  "Compression at ss".

## Failures and fixes

1. **Board generator shunted the tissue.** With the differential generator's
   amplitude at 0 its two 10 ohm legs still tied both ends of the sensed
   segment to the driver's CM: the pins got 0.69 mV of a 2.1 mV carrier and
   the gain bench read 18.9 dB. Fix: the legs are 1 Tohm when `gen_a = 0`.

2. **Gilbert gain gap (design review R1's 1 dB check).** The leak bench stopped:
   the Gilbert variant's 1 kHz-IF gain was 1.46 dB above the channel's (tt,
   ideal bias). A quad-alone probe (ideal current sources, outputs held by
   sources with a 20 mV, 1 kHz differential) showed the cause: while a top pair
   crosses, both devices are in weak inversion and their drain-induced barrier
   lowering turns the output differential into current, a differential output
   conductance of 1.20 uS (lvt, W/L 112/1) averaged over the LO, against
   0.019 uS with LOQ held. With R_eff near 90 kohm that is 10 % of the gain, in
   this mode only. Longer lvt devices barely helped (1.48 uS at L = 0.5,
   0.98 uS at L = 2). Fix: top layer in nfet_01v8 W/L 112/1 (0.64 uS) and a
   wider bottom layer (lvt 160/0.5, weaker inversion, sharper steering: the
   two layers' own transition loss is 0.45 dB against a held LOQ). Gap after:
   0.90 dB (tt, ideal bias), 0.91 dB (tt, whole channel).

3. **VCMREF too high for the compression corner.** The first bias cell made
   VCMREF = VLOT + 30 mV: 1.30 V at ss, which leaves 0.13 V of upward swing
   before the bleeds leave saturation. Fix: VCMREF from its own offset node,
   the same current mix as the replica offsets into 953.9 squares, 1.16 to
   1.17 V at every corner.

4. **Compression at ss missed: 46.1 mV against 50 mV.** At the 1 dB point
   (55 mV at the pins) OP/ON ran 0.849 to 1.489 V: the top switches' V_DS fell
   to 0.08 V at the bottom and the bleeds' V_SD to 0.13 V at the top; the gain
   at ss was 21.25 dB and the 199/201 kHz residue 8 % of the IF. Fix: R_L from
   400 to 372 squares (gain 20.17 / 20.73 / 19.13 dB at tt / ss / ff) and the
   IF capacitor from 51 to 77 pF (residue 5.8 % at ss). Result: 51.8 mV at ss,
   3.6 % above the limit (compression bench, ss).

5. **Plain beta multiplier for NB** (bias cell): -22 % (ss) and +31 % (ff)
   against the +/-10 % contract of the sink unit (5 uA in W/L 10/1), because
   res_high_po moves +/-12 % and mobility and temperature add to it. Fix: NB
   is 7.1 uA of a V_GS/R current less 2.0 uA of the beta multiplier's PTAT
   current: 4.97 to 5.15 uA over tt, ss, ff.

6. **Replica offsets from one current type** (bias cell): from the V_GS/R
   current alone the offset nodes moved +/-5 %, from the PTAT current alone
   -13 % / +16 % (VLOT off by 62 mV at ff). Fix: the V_GS/R current through the
   replica plus a PTAT top-up on the offset node, sized for the three corners:
   every level within 5 mV of its target.

7. **VCMREF supply rejection** (bias cell): 19 to 23 mV for 1.62 to 1.98 V,
   from PMOS mirrors at L = 4 and the beta multiplier's N2 drain. Fix: mirrors
   at L = 8, beta-multiplier NMOS at L = 4: 15 to 17 mV.

8. **Level-buffer phase margin** (bias cell): 57 to 62 deg at ff with a
   13 kohm zero resistor. Fix: 26 kohm, 68 to 83 deg.

9. **Start-up pull-up current** (bias cell): with its gate on VSS the pull-up
   drew 0.54 uA (tt) to 0.86 uA (ff) for ever. Fix: its gate on NB, so it is
   nearly off once NB is up.

10. **Bias bench error:** the NB contract check first put the copy diode's drain
    at VDD and read 6.0 uA instead of 5.1 uA. Fixed by copying NB onto its drain.

11. **Compression post script crashed on a stray file:** it sorted `comp*.dat`
    by the number in the name before counting them, so a file such as
    `comp_old.dat` raised a plain ValueError (a traceback, not a measured
    failure). Found by the post-script tests; fix: it reads exactly the deck's
    runs (comp0..comp7 then, comp0..comp4 since note 28) and names any other
    `comp*.dat` as an error.

## Known limits

- The Gilbert variant's gain stands 0.88 / 0.81 / 0.98 dB above the channel's at
  tt / ss / ff (extracted, sign-off run): inside the leak bench's 1 dB check,
  outside the design review's 0.8 dB margin target (note 15).
- (first cut) p1db was 51.8 mV against 50 mV at ss: 62.4 mV since note 12.

- NB holds its +/-10 % only at the three paired corners: at the crossings the
  bias bench reads 3.58 uA (fast transistors, high res, 70 C) to 7.04 uA (slow
  transistors, low res, -10 C) for the 5 uA unit (`make crossings`, docs/crossings.md).
  Every row of the channel is still met at each crossing; the supply current reaches
  175.7 uA at the slow, low-res crossing (the idd row is held at tt only).
- nfet_01v8 sinks at L = 1 run about 18 % above their ratio at V_DS near 0.9 V
  (the bias buffers' sinks); the channel's own sinks sit at 0.2 to 0.5 V.
- The input pins settle with the electrode network's 3.8 ms time constant:
  t_ready is 11 to 12.5 ms, not the "few ms" of the plan; t_start (the bias
  levels) is under 3 us.
- The noise estimate is dominated by the top switches' flicker through the LOQ
  transitions (about 40 %), then the followers and the gm pair's folded
  flicker; the plan expected the bleeds to dominate. Estimate from frozen-LO
  .noise runs, schematic.

## Corners, mismatch, crossings and the drawn core

Runs named `crossings` use `crossings/crossings.toml` (the channel's configuration
plus the crossing corners: `sslow_162_m10` is slow transistors with low res and cap
at 1.62 V and -10 C, `ffhigh_*_70` fast transistors with high res and cap at 70 C;
see `docs/crossings.md`).

12. **p1db at a passives crossing (design review R17).** With slow transistors and
    low res and cap (1.62 V, -10 C) the channel compressed at 41.15 mV (schematic,
    first cut): NB follows 1/R, each side carried 40.7 uA, of which R_L takes only
    (VDD - V_CM)/R_L, so the bleeds carried about 35 uA, and at W/L = 25 (200/8) their
    V_SDsat came near 0.2 V: the gain fell as OP/ON rose towards VDD - 0.245 V. The
    same bleeds left 3.6 % of margin at ss (51.8 mV, R14). Fix: the bleeds are
    pfet_01v8_lvt 600/4 (W/L = 150, 2,400 um^2 each: V_SDsat about 0.1 V at that
    current); their lower r_o cost about 0.5 dB of gain, made up by R_DEG 3.34 ->
    2.81 kohm. Attempts, schematic, compression at ss / at `sslow_162_m10`, gain at
    tt / ss / ff:
    - bleeds 400/4, R_DEG 3.34 k: 63.8 / 56.0 mV, gain 19.69 / - / 18.82 dB (the gain
      at `ffhigh_162_70` 18.56 dB, too near the 18 dB limit);
    - bleeds 400/4, R_DEG 2.58 k (l = 9), R_L 78 k: 57.8 / 48.5 mV, 20.49 / 21.04 /
      19.42 dB (less degeneration: the resistor corner no longer cancels, the ss
      gain rises and the swing with it);
    - bleeds 400/4, R_DEG 2.81 k: 58.6 / 49.6 mV, 20.37 / - / 19.42 dB;
    - bleeds 600/4, R_DEG 2.81 k (kept): 61.3 / 54.0 mV, 20.28 / 20.69 / 19.35 dB,
      19.09 dB at `ffhigh_162_70`.

13. **Contact heads of the drawn resistors.** The first extraction of the drawn core
    gave 19.95 dB at tt against 20.17 dB on the schematic (extracted): R_L is drawn
    as ten stripes and R_DEG as two matched units, and each unit carries its own
    contact heads. The kit's model at tt gives R = 230.3 ohm/um * l + 278 ohm for a
    1.41 um unit (an operating point of single units of l = 11, 2 x 5, 372 and
    37.2 um), so R_DEG rose by 278 ohm and R_L by 2.5 kohm. Fix: the schematic holds
    the drawn units (R_L ten stripes of 36.11 um, R_DEG two of 4.9 um, the same
    resistances as one device of l = 372 and l = 11), so schematic and extraction
    agree (tt: 20.23 dB extracted).

14. **Block scripts drawing over an old cell.** A rerun of `layout/rkz_gm.tcl` with a
    new R_DEG length gave an LVS failure "INP and INN shorted": the script reloads the
    cell it finds in its output folder and draws on top of it. Fix: `make gds`
    empties build/layout and runs the four scripts in order.

15. **Gilbert-to-channel gain gap has no margin (design review R12): not closed.**
    The leak bench's check (the Gilbert variant within 1 dB of the channel) holds,
    but at ff the gap is 0.977 dB (extracted, 20.331 against 19.354 dB) and 0.88 dB
    at tt (extracted), against the review's target of 0.8 dB. Attempts, all at ff on
    the schematic with the leak bench (channel / Gilbert gain, gap):
    - the design after note 12 (bleeds 400/4): 19.415 / 20.396 dB, 0.981 dB;
    - top layer 224/2 (longer L, less drain-induced barrier lowering): 0.984 dB;
    - top layer 224/1 and 336/1 (deeper in weak inversion): 0.957 and 0.945 dB;
    - bottom layer 320/0.5: 0.967 dB; bottom 320/0.5 with top 224/1: 0.943 dB;
    - VLOT's offset node +/-50 mV (more or less V_DS for the bottom layer when the
      top crosses): 0.990 and 0.976 dB;
    - the LO at 0.4 V a pin instead of 0.2 V (a bench change, to find the cause):
      0.334 dB.
    Cause: the gap is the top layer's LO transitions. A one-off run on the schematic
    at ff (a deck that saved the switch currents over 5 LO periods, 0.5 to 0.6 ms;
    not kept in the project) gave each pair's steering width: 10 to 90 % over +/-0.10 V of
    gate differential (top) and +/-0.095 V (bottom), n*V_T = 45 mV at 70 C, a weak-
    inversion pair's limit; the 100 kHz coefficient of the product of the two
    measured steering functions is 0.72 dB below hard switching, against about
    0.09 dB for the bottom layer alone at 100 kHz (the Gilbert variant). That leaves
    a gap of about 0.6 dB from the steering alone; the rest (about 0.35 dB) was not
    traced. Device size cannot narrow a steering width set by n*V_T; a 50 kHz sine of
    0.2 V a pin spends about 16 % of its time inside it. What would close it is a
    steeper LO edge at the gates (a larger LO, or an on-chip LO limiter), a change of
    the channel's pins or of its blocks that the architecture does not have. The
    gap is printed by the leak bench (gain_channel_db, gain_gilbert_db) and by the
    crossings table.

16. **The leak bench under mismatch (design review R11).** Every mismatch sample
    stopped with "numerical floor ... above 1 uV": the floor was the no-leak run's
    own DC, that is the sample's static offset. Fix: each leak offset stays the
    difference against the same sample's no-leak run, and the floor is the bench's
    repeatability: the no-leak run repeated with another time step (20 ns, largest
    step 60 ns, against 25 / 75 ns), the difference input-referred, worst of the two
    modes. At tt (extracted) the floor is 5.2e-5 uV; the static offset of the
    nominal run 0.05 uV. The first `make leak-mc SEED=7` then stopped every sample
    at the injection proof: "the 50 kHz line at the output (0.000963 V, no-leak run
    0.00131 V) does not show the injection". A mismatch sample's switches put their
    own LO-rate lines at the output in every run (1.3 mV at 50 kHz in sample 70001),
    leak or not, and the proof compared magnitudes. Fix: each line (at INP and at the
    output) is the leak run's complex DFT less the same sample's no-leak run's, and
    must stand above ten times the repeatability at that frequency (the no-leak run
    less its other-time-step copy). Sample 70001, read again with the fix: lines
    342 / 117 uV, channel offset -0.55 uV, Gilbert 119.2 uV, rejection 46.8 dB.
    `make leak-mc SEED=7` (extracted, 2026-12-22) then measured 9 of 10 samples:
    rejection 42.4 to 55.8 dB, mean 50.8, mean - 3 sigma 36.5 dB; under mismatch the
    channel's self-mixing offset is no longer zero (-0.90 to +0.29 uV, against 0.14
    uV in the nominal run), which sets the figure. Sample 70009 stays a listed miss:
    its two no-leak runs (25/75 ns and 20/60 ns steps) differ by 1.48 uV
    input-referred, above the bench's 1 uV floor limit, and the bench refuses to
    measure it; the other samples' repeatability is 0.0002 to 0.65 uV. Not mended
    then; since note 30 every sample measures, with the limit kept.

17. **The CMFB loop broken at VCMS by Tian's method.** The first cut broke the loop at
    VCMS with an L/C break, which takes the OTA gate's load off the R_CM divider.
    The bench now breaks the same wire with a series voltage and a shunt current
    injection and combines the two (Tian's method: both sides' loading stays), with
    the Miller caps inside rkz_cmfb connected: 80.3 deg at tt on the first cut's
    schematic against 80.9 deg with the L/C break; 81.3 deg at tt extracted.

18. **The noise bench under extraction.** The post script sorted noise sources by
    instance path (xdut.xcore.xgm.*, xdut.xcore.xquad.xmt*), which the extraction
    renumbers: it found no gm stage and stopped. Fix: it classifies the core's
    devices by connectivity from the netlist of the run (cells.spice in the run
    folder): gm stage = any terminal on SP or SN, top switches = gate on LOQP or
    LOQN and not a dummy (rakz/netclass.py). 3.90 uVrms extracted, 3.91 schematic
    (tt). Dummy resistors with both ends on one net make no noise and are left out
    of the poly-resistor noise check.

19. **Start-up at ss (explained, not a failure).** After the 1 us ramp NB rises with
    the supply to about 0.15 V (the start-up pull-up), at 0.95 us VCMREF jumps to
    1.5 V, and NB falls back to 0 from about 1.0 to 1.6 us before it rises for good
    at 1.8 us (2.99 us to 1 %, startup bench at ss, extracted). The start-up device
    pulls the beta multiplier's PMOS gate line PB down: that loop starts first and
    overshoots (the PB copy into VCMREF's 310 kohm drives it to 1.5 V), and its PTAT
    copy XSNB takes its 2 uA from NB before the V_GS/R loop, which is kicked only by
    the PTAT current into MA, has started: NB's sourcing copy XPNB still carries
    nothing. Once that loop runs, XPNB's 7.1 uA outweighs XSNB and every level
    settles by 3 us. The order is fixed by the circuit, not a race: the V_GS/R loop
    cannot stay dead while the beta multiplier runs. The crossings table shows the
    start-up at every crossing with the 1 us and the 100 us ramp.

20. **The bleeds' share of each side's current (design review R16).** The
    specification has the bleeds carry 70 %. `make share` (schematic operating
    point, excitation off): 74.5 % at tt (21.7 uA of 29.1 uA), 84.2 % at ss and
    61.7 % at ff. Within 5 points of 70 % at tt. It moves with the supply because
    the output common mode is ground-referenced (VCMREF 1.16 V at every corner, the
    centre of the output window at the compression row's corner): R_L carries
    (VDD - V_CM)/R_L, 4.7 uA at 1.62 V and 10.9 uA at 1.98 V.

21. **Offset shares (design review R7, R21).** `python3 tools/offset_shares.py --work
    FOLDER --seed 7 -j 2` (`make offset-shares SEED=7` runs the same with -j 3),
    schematic, tt, 30 samples, seed 7, 2026-12-22, the offset bench as cut in note 28
    (0.4 ms a sample; 622 s for the ten runs of 30 samples): one run a block with every
    other cell's mismatch set to zero (`mismatch_factor=0` on its .subckt line in a copy
    of the project), and two controls (everything zeroed: sigma 0; nothing zeroed: the
    same 30 samples as the unmodified project, largest difference 0). All blocks: sigma
    0.497 mV (+/-13 %), mean +/- 3 sigma -1.51 to +1.47 mV. Each share is the variance
    share (sigma_block^2 / sigma_all^2), then the covariance share, which adds up to
    100 % where the blocks add up; errors 1 sigma from the 30 samples:
    rkz_load (R_L, bleeds, R_CM) 97 +/- 16 % / 88 +/- 8 % (sigma 0.49 mV); the followers
    16.5 +/- 5.9 % / 10.8 +/- 7.4 % (0.20 mV); the top switch layer 9.0 +/- 3.3 % /
    1.5 +/- 5.7 % (0.15 mV); the gm stage 0.1 % / -0.6 +/- 0.6 %; the bottom layer,
    rkz_cmfb and the bias 0. The variance shares add up to 122.7 %: with independent
    blocks, chance alone spreads that sum about 100 % by +/-19 % (1 sigma) at 30
    samples, through the blocks' sample cross-correlations (each about +/-1/sqrt(29)),
    so 122.7 % is 1.2 sigma from 100 %. The covariance shares add up to 99.4 %; the
    non-additive residual is 1.9 % of sigma. A variance share's error is
    2 sqrt(v (v - c^2)/(n - 1)), a covariance share's sqrt((v - c^2)/(n - 2)), v and c
    the two shares as fractions: the +/-26 % of a lone variance from 30 samples does not
    apply to a share, whose numerator and denominator come from the same draws. A Monte
    Carlo of 20,000 sets of 30 normal samples (run while writing the tool) matched both
    formulas within 2 %; the tool's docstring holds the derivation and its test repeats
    a smaller Monte Carlo. The shares equal the 2026-12-21 run's (old offset deck) to
    the printed digit. The budget's order holds: the bleeds' DC mismatch dominates; the
    input pair's and the bottom layer's mismatch leave no DC (commutated to 100 kHz).
    Met on the way: the tool's copies of the project leave out build/, but every
    simulation loads the configuration's compiled model (`[spice] osdi`), so every run
    failed ("there is no file build/model/rakzdemod.osdi"). Fix: the copies carry the
    files that the configuration's osdi list names, and fail when one is missing.

22. **A planted fault that the bench could not measure.** The first circuit fault
    exchanged the CMFB OTA's inputs. In a copy with it, the common-mode loop is
    positive, PG latches at VDD and the cmfb bench stops with "pg (pp) = 1.8 is
    outside [0.3, 1.7]: bias not alive" at every corner; the sign-off run counts a
    row that gives no value as no catch ("no item of spec:cmfb_pm went from pass to
    fail"), rightly: the bench fails, but not on its figure. The fault is now a
    slip that leaves the channel working and moves the figure: the Miller caps
    written 5 x 5 um instead of 50 x 50 um (0.05 pF, not 5 pF). Run by hand in a
    copy (extracted): cmfb_pm 33.5 deg at tt, 42.1 deg at ff, crossover 2.1 and
    1.6 MHz against 215 kHz.

## The Verilog-A model

23. **The quad's efficiency read into a virtual ground.** The first cut of the
    model bench's eta run held the quad's outputs at VCMREF and read their
    currents: eta_sw 0.930 at tt, a composed gain of 20.68 dB against the
    transistors' 20.23 dB, and gain_err_db +0.38 dB (signoff sim model, tt,
    extracted core, 2026-12-22). Cause: with its outputs held, the quad never sees
    the IF voltage, so it hides what the top pair loses while it crosses, when its
    drains see that voltage through the devices' output conductance (the reason the
    top layer is nfet_01v8, note in rkz_quad.sp). A run by hand with the quad into
    its own load (rkz_load, rkz_cmfb, rkz_ifcap) gave 0.886. Fix: the eta run drives
    the quad's own load and reads eta_sw = |V_IF| / ((2/pi) |I_in| |Z_held(1 kHz)|),
    with Z_held the held runs' REFF || CEFF on the extracted core; gain_err_db became
    -0.04 dB at tt.
24. **The followers' load counted twice.** The held run read ABUF on the board's
    1 Mohm || 2 pF, and the model then put ROUT (5 kohm) in series with the same
    load: 0.04 dB low. Fix: the held run leaves the followers unloaded (the board's
    loads sit on nodes of their own there), and the model's ROUT meets the board's
    load. model_agree: -0.04 / +0.03 dB at ss / ff, +0.0003 dB at tt (signoff sim
    model at each corner, 2026-12-22).

25. **The planted fault that moves the model (rdeg_tenth).** R_DEG written and drawn
    at a tenth of its length (tests/faults/rdeg_tenth.patch; each unit 0.49 um, so
    about 0.78 kohm with the contact heads against 2.81 kohm). Run by hand in a
    copy, tt, extracted core (2026-12-22): the gain bench gives 24.05 dB against the
    row's 22 dB (a miss; the sign-off run's fault entry fails spec:gain), and the
    model bench prints gm_us 228.6 (147.1 without the fault), vl_mv 141 (272), the
    model's gain 24.06 dB against the transistors' 24.05 dB: the model follows the
    slip through its block runs, so model_agree stays met (0.005 dB), as it should.
26. **The model's compression taken from the transconductor alone.** The first
    cards carried only GM's compression (VL 0.27 to 0.29 V, from the held core's
    shorted-output sweep): the model's 1 dB point at ss was 207 mV against the
    extracted channel's 62.5 mV (`make linearity`, 2026-12-22). Cause: the channel
    compresses at its outputs (at ss the held core's open outputs stop at about
    0.67 V differential after the followers: bleeds and top switches leave their
    range), not in Gm. A tanh limit at the IF fitted to the held core's open-output
    sweep gave 50.4 mV (too soft). Fix: the model limits the IF voltage as
    vif / (1 + |vif/VOL|^PL)^(1/PL), VOL and PL fitted to the held open-output
    sweep against the shorted one (VOL 0.80 V, PL 4.0 at ss); the model's 1 dB
    point at ss is 62.6 mV against the transistors' 62.5 mV.
27. **A start-up residue in the leak bench's window, seen on the model.** The LO
    pins' 1 nF into 1 Mohm still settles over the bench's 0.5 to 2.5 ms: on the
    model it leaves about -0.33 mV of DC on the LOI differential, which breaks the
    commutation's half-period symmetry and gives -0.11 uV of "self-mixing" (falling
    to 4e-5 uV read over 8.5 to 10.5 ms; tools/longrec, 2026-12-22). It makes the
    leak figure conservative, not optimistic. Then not changed, and not measured on
    the transistors; note 29 measures it on the transistors and takes it out.

## Sign-off runs cut to their measurements (design review R18 to R23)

28. **Benches longer than their measurements (design review R18).** A clean clone's
    `.ci/run` ended SIGNOFF FAIL: the leak bench at ss was stopped at signoff's 30-minute
    run limit after eight of its nine 2.5 ms transients (27 and 28 min at tt and ff);
    compression at ss took 22 min, demod 6 to 7, each offset sample 4 to 5, the whole
    run 62 min on 8 cores. Cause: every long bench ran 2.5 ms (offset 3 ms) records read
    from 0.5 ms, where its measurement needs a few hundred microseconds after the
    operating point; the model bench's .dc sweeps were slow for a reason of their own
    (below). What settles, from the operating point: the bias in 3 us (startup bench),
    the IF pole in about 12 us (13 to 14 kHz), the CMFB faster (crossover near
    300 kHz); the pins' 1 nF into 1 Mohm (1 ms) start at their operating point, and every
    generator starts at its mean (review R2), so they leave only a slow drift. The gain
    row keeps the specification's 2 ms record (gain bench unchanged). Each bench now
    runs (all extracted core, the other blocks schematic; old against new in the same
    bench at one corner, `signoff sim signoff/rakzdemod.toml BENCH --corner C`,
    2026-12-22, old decks run from a clone of the last commit, this machine shared by
    four workers, so times are loaded wall times):

    | bench, corner | runs now (was) | window | figure old / new | time old / new |
    |---|---|---|---|---|
    | compression, ss | 5 x 1.25 ms, generator 10, 80, 100, 120, 140 mV (8 x 2.5 ms) | 0.25..1.25 ms: one 1 kHz period, 101 of the carrier, 50 of the LO | p1db_mv 62.3760 / 62.3761, gain_small_db 20.6054 / 20.6054 | 496 / 139 s |
    | demod, tt | 2 x 0.75 ms (2 x 2.5 ms) | 0.25..0.75 ms: 25 LO, 50 carrier periods | gain_vv 10.2453 / 10.2455 | 145 / 49 s |
    | offset, tt, 30 samples | 1 x 0.4 ms a sample (1 x 3 ms) | DC 0.1..0.2 ms; gain 0.3..0.4 ms | mean +/- 3 sigma -1.921..+2.000 / -1.920..+1.998 mV | 78 / 12 s a sample (median) |
    | leak, tt | 2 x 1.25 ms gain, 7 x 0.4 ms DC (9 x 2.5 ms) | gain 0.25..1.25 ms; DC 0.2..0.4 ms | note 29 | 705 / 149 s |
    | model, tt | held sweeps at 5 mV (2.5 mV), two decks side by side | - | gain_err_db 0.0003 / 0.0002 | 253 / 80 s |

    - compression: the IF stays at 1 kHz (at a higher IF the 13 kHz IF pole would
      shrink the output swing that sets the 1 dB point: 0.8 % less swing at 2 kHz,
      3.7 % at 4 kHz). The five amplitudes keep every bracket a known 1 dB point used
      (ss: 80/100 mV; the 1.62 V crossings' 55.5 to 87.1 mV: 80/100, 100/120,
      120/140) and drop 40, 170 and 200 mV, which no interpolation used; the post
      script now refuses a 1 dB point under the second amplitude, so no interpolation
      spans the small-signal run. On the old records the 1 dB point read from 0.15 ms
      is within 4e-7 of the 0.5..2.5 ms figure, from 0.1 ms within 5e-5. The old
      records re-read over the new window give 62.3761010 mV, the new deck 62.3761008
      mV: the whole change is the window's. Node extremes at the run nearest the 1 dB
      point (review R8) within 0.3 mV; bleed V_SD 0.081195 V both. The crossing
      sslow_162_m10 with the new deck: 55.505 mV (docs/crossings.md: 55.5), 0.36 mV
      above the 80 mV run's pin amplitude: still bracketed, with a thin margin; a
      design change that takes it lower makes the bench refuse, and the remedy is a
      sixth amplitude at 60 mV. The straight line over the 13.8 mV (pins) bracket reads
      the 1 dB point about 0.5 mV low (cubics through the old eight points: 62.86 to
      62.92 mV), the same bracket as before, so conservative.
    - demod: the drift of the pins' 1 ms networks starts alike in both runs and
      cancels in the step: on the old records windows from 0.1 to 1.5 ms give 10.2451
      to 10.2461 V/V; the old records re-read over 0.25..0.75 ms give 10.2455515, the
      new deck 10.2455500. New deck at ss / ff: 10.7162 / 9.2534 V/V.
    - offset: the LO runs alone to 0.2 ms, DC over 0.1..0.2 ms; then the synchronous
      100 kHz excitation starts at its mean (0.2 ms is 20 of its periods, so it stays
      in phase with sgn(LOI)*sgn(LOQ)) and the sample's gain is the step of the output
      DC to 0.3..0.4 ms over the step of the signed in-phase input, read as the demod
      bench reads it (review R3). The output DC settles with 11 us; on sample 70001
      (+12.04 mV at the output) the 0.1..0.2 ms mean lies 0.14 uV from the 0.5..1.5 ms
      one (0.01 uV at the input). The DC step is within 5e-6 of its final value
      0.14 ms after the excitation starts. The synchronous gain is 0.071 % above the
      1 kHz-IF gain (nominal 10.2743 against 10.2670 V/V: the IF pole's loss at
      1 kHz), so every sample moves by at most 1.4 uV (largest 70023: +1.63682 /
      +1.63546 mV), under the 0.01 mV print step. (These are `make mc`'s samples,
      seed 7, 70001 to 70030; the sign-off run draws its own 30, samples 1 to 30: the
      clean-clone run of the new deck gives -1.9501 to +2.0108 mV there, the last
      sign-off with the old deck -1.95 to +2.01 mV.)
    - model: under the kit's HSPICE compatibility (`ngbehavior=hsa`, with which signoff
      runs every deck and the model bench its own) ngspice runs its whole
      operating-point ladder, gmin stepping, at every .dc point (697 gmin steppings in
      one held log, about 0.37 s a point; the same deck without hsa runs a state in
      4 s). Fix: the held sweeps at 5 mV (61 + 25 points a state, three inside GM's
      +/-5 mV), and the four states in two decks run side by side. On the tt records
      VL moves 0.11 % with the coarser sweep (271.85 / 271.57 mV), GM 0.002 %, VOL
      1.1313 / 1.1312 V; the model's and the transistors' gains 20.229 dB both.
      hsa kept: the held runs see the netlist as every bench does.

29. **The leak bench's LO start-up residue, on the transistors (R18, note 27).** The
    channel's offset in the old deck moved with the window read: -0.140 uV over
    0.5..2.5 ms, -0.189 over 0.5..1.5, -0.233 over 0.25..1.25 (the same records), so a
    shorter run would have changed the figure. Cause: each LO pin is its generator
    through 1 nF into the pin's own 1 Mohm, and a sine that starts at zero leaves that
    high-pass a DC residue of about A_LO/(w x 1 ms) (0.6 mV a pin at 50 kHz; -1.2 mV on
    the LOI differential at 0.05 ms) decaying over about 1 ms. It skews the
    commutation's duty, whose 50 kHz part mixes the LOQP leak's own line to DC. The
    windows fit offset = a + b x (mean of exp(-t/1 ms) over the window), a = -0.034 uV,
    b = -0.404 uV (predicted for 0.5..2.5 ms: -0.140, measured -0.140): -0.106 uV of the
    old -0.140 uV, which set the old 58.6 dB, was this residue. Fix: every LO generator
    starts late in phase by its pin's lead, so each pin starts in its periodic steady
    state. The deck finds the leads in two short pre-runs a mode (40..75 us): a pin's
    mean over its third LO period less its level (VLOB, VLOT) is -a x lead for a
    generator of peak a, the second pre-run corrects the first's phases; the board's
    generators take the phases as parameters (loip_ph .. loqn_ph, 0 in every other
    bench), and the deck reads each one's frequency and delay back from its source
    rather than typing them again. Leads at tt: 0.17
    to 0.19 deg at 50 kHz, 0.08 to 0.10 deg at 100 kHz. An .ac at the operating point
    gave leads about 10 % short (the switches' gates load the pins differently while they
    switch) and was dropped. The residue on the LOI differential falls from 1.2 mV to
    under 1 uV. Left: a slow drift of the channel's offset over about 1 ms (LOQP leak
    -0.0261 uV over 0.1..0.2 ms to -0.0292 uV over 0.7..0.8 ms), not the LO pins'
    (their residue is 1000 times smaller), not traced to its node (most likely the
    input network's own start under the leak's line). Read over 0.2..0.4 ms the
    channel's offset is therefore about 0.007 uV smaller in magnitude than settled:
    the nominal rejection reads about 72.8 dB against about 71 dB settled, the bench's
    start-up floor on that figure (limit 20 dB, stretch 30 dB). Under mismatch the
    channel's offsets (-0.79 to +0.42 uV) stand far above it.
    Old against new, tt, `signoff sim signoff/rakzdemod.toml leak --corner tt`,
    2026-12-22 (old deck from a clone of the last commit, gear, 9 x 2.5 ms; new deck
    trapezoidal, note 30): gain_channel_db 20.2289 / 20.229, gain_gilbert_db 21.1092 /
    21.1093, floor_uv 5.2e-5 / 2.0e-5, offset_gilbert_uv 119.078 / 119.077,
    offset_loip_uv -0.0159 / -0.0114, offset_loqp_uv -0.1399 / -0.0274,
    offset_channel_uv -0.140 / -0.027, rejection_db 58.60 / 72.76; 302 k / 71 k points
    written; 705 / 149 s. The channel offset and the rejection differ on purpose (the
    residue above); every other figure agrees to print precision. New deck at ss / ff:
    rejection 72.72 / 72.06 dB, the Gilbert gap at ff 0.9775 dB (note 15's 0.977).
    The deck as it stands (phases as board parameters, one pre-run loop for both
    modes) gives the same start phases to the printed digit and 72.7604 dB at tt.
    `make crossings` with the new decks (2026-12-22, 8 min on 7 jobs): leak rejection
    72.1 to 73.2 dB at the four 1.62 V crossings (58.3 to 59.1 dB with the old deck),
    the Gilbert gap 0.83 to 0.97 dB as before; every other figure of docs/crossings.md
    (compression and demod with their new decks too) equal to its printed digit.

30. **Every leak sample measured (design review R22).** `make leak-mc SEED=7` refused
    sample 70009 (note 16): repeatability 1.48 uV against the bench's 1 uV limit.
    Cause: under mismatch a switching run's output DC moves with the time step as about
    h^2, by a coefficient that the sample's asymmetry sets (in the nominal channel the
    halves' errors cancel). On a mismatch sample drawn in a copy of the nominal run deck
    (Gilbert variant, no leak, read over 0.1..0.3 ms against a 10 / 30 ns run,
    input-referred): gear at 75 ns -0.70 uV, at 60 ns -0.38, at 37.5 ns +0.02; gear with
    trtol = 1 or reltol = 1e-6 at 75 ns -1.19 / -1.21 uV (no better); trapezoidal at
    75 ns -0.12, at 60 ns -0.02 uV. The error stays constant over the run (the 75/60 ns
    difference -0.31 to -0.35 uV from 0.25 to 2.5 ms): a truncation error of the
    integration, not a settling. Fix: trapezoidal integration in the leak deck (reltol
    1e-5, vntol 1e-8 and the steps kept), for fewer points; the 1 uV limit kept.
    `make leak-mc SEED=7` (extracted, tt, 2026-12-22, post logs 17:07 to 17:15 UTC,
    three samples at once, 610 s): all 10 samples measured, repeatability 1.4e-5 to
    0.244 uV (70009: 0.156 uV), rejection 43.56 to 63.22 dB, worst 43.56, mean 52.39,
    mean - 3 sigma 34.35 dB (before: 9 of 10, worst 42.40, mean 50.84, mean - 3 sigma
    36.51). The samples' static offsets and gains agree with the earlier record
    (70001: 1167.85 against 1167.77 uV): the same draws.

31. **The leak bench's expected injection from the simulated network (R23).** The
    post script held its own copy of the board (620 kohm || 4.7 nF, 1 nF, 0.5 pF) to
    compute the line it expected at INP, so another electrode network was refused
    ("injection not within a factor 2"). Fix: the deck runs an .ac of the leaking pin's
    generator at that mode's LO frequency and operating point with 0.5 pF from that
    pin and prints the line on INP - INN per volt on the pin; the post script expects
    that times the pin's own line in the run. At tt 5.966e-4 V/V at 50 kHz, 5.956e-4 at
    100 kHz (the closed form gave 6.06e-4: it left out the pin's load and the tissue
    path to INN). Tests: the deck's .ac block as it stands in benches/leak.sp, run on
    the board with a stub chip (tests/cases/leak_stub_chip.sp), equals the nodal
    solution of the same network to 1e-3 for the board's electrodes and for 5 Mohm ||
    200 pF (4.9 times the line); another electrode's lines measure against their own
    .ac and are refused against the board's; a missing, garbled, zero or misnamed .ac
    value fails, and a missing injection still fails. The model's long record
    (tools/longrec) keeps a closed form of its own, its values read from its own
    board (tools/longrec/board_lr.sp).

32. **Runs named by a machine folder (design review R19).** The datasheet named each
    sign-off run by the scratch folder it ran in (a path of one machine). Fix:
    tools/datasheet.py names a run by its configuration, signoff's version, its date
    and its commit (the report's, else that of the git checkout whose build/signoff
    holds the run, with a word when tracked files there differ from it); no machine
    path in any tracked file.

33. **Two slips while reshaping the leak deck's start phases.** (1) The first loop
    over both modes chose the mode with `if $mode eq s`: ngspice's `if` evaluates
    vector expressions, so `s` and `g` were read as missing vectors ("vector s is not
    available"), both passes took the Gilbert settings, and the run stopped at
    "s_ph: no such variable" (signoff sim leak --corner tt, 2026-12-22). Fix: the modes
    are numbers (`foreach mode 1 2`, `if $mode = 1`); the next run gave the earlier
    deck's start phases to the printed digit and 72.7604 dB. (2) The start phases
    became parameters of rkz_board, and the long records' copy of the board
    (tools/longrec/board_lr.sp) lacked them: tests/test_longrec.py's board-copy test
    failed. Fix: the copy carries the same parameters and generator lines.

## The clocked channel: the LO made on chip (rakzdemod_clk)

The clocked channel (cells/rakzdemod_clk.sp) is the I channel with the LO logic
rkz_lo (rtl/rkz_lo.sv), two LO drivers and their levels in place of the four LO
pins; its configuration is `signoff/clocked.toml` with the unlocked
`signoff/clocked.limits.toml`. Figures in this section are from `signoff sim
signoff/clocked.toml BENCH --corner C` (December 2026), with the core extracted and
the other blocks schematic, unless a figure says otherwise.

34. **Icarus runs once in an ngspice process.** A deck with the logic in d_cosim
    (simulation "ivlng") that ran a second analysis hung: after `reset` and a second
    `tran`, ngspice printed "mismatched XSPICE/co-simulator input counts: 2/0" and
    stopped making progress; a `tran` followed by an `.ac` printed "This VVP simulation
    has already run and can not be reused" and ended in a segmentation fault (ngspice
    45, Icarus 13). Icarus's run-time library is started once a process. Fix: every
    deck that holds the logic makes exactly one transient (its operating point is part
    of it); a bench that needs several runs (demod_clk, leak_clk) is a command bench
    that makes one deck a run from its plain deck, with the corner's header and the
    listed cells as signoff would give them, and runs them side by side, one process
    and one thread each (rakz/multirun.py). The leak's .ac (the line per volt on the
    leaking on-chip line) runs in a deck of its own with the Gilbert variant's stand-in
    for the logic, which holds no d_cosim.

35. **Time points closer than wrdata's digits.** The first demod_clk run stopped:
    "the scale does not strictly increase". Around the logic's events (a dac bridge's
    edge on a CLK edge, the excitation's start on a CREF edge) ngspice took steps of
    1e-14 to 1e-15 s, which ten significant digits print as equal times. Fix: each
    clocked deck writes its record with `set numdgt=15` (then every time strictly
    increases; smallest step in that run 1.4e-15 s); the reader's check is kept.

36. **The clocked Gilbert variant has no 200 kHz line.** The pin mode's leak
    measurement proves each leak run's injection at the output by its mixing lines;
    in the clocked Gilbert variant the 200 kHz line stood at 4.1 uV against the
    35 uV the check asks (2 % of gain times injection), and the bench stopped. With
    sine LO the leak and the commutation are sines and their product has a 200 kHz
    term; with square LO the line on INP follows the same square as the commutation,
    in phase, and their product is flat but for the edges. Fix: the Gilbert variant's
    injection is proved at INP (within a factor of 2 of the deck's .ac, as before) and
    at the output by its DC against the floor (the rejection refuses a Gilbert offset
    under the floor); the channel's runs keep their 50 and 150 kHz lines. A test: a
    Gilbert run without its line fails with the pin mode's setting and measures with
    the clocked one.

37. **The logic's Icarus bench met three limits of Icarus 13.** (1) A queue local to
    an automatic task crashed `vvp` before it printed anything: the 8-clock duty
    window is now a pair of fixed 8-entry arrays. (2) `$isunknown` of a concatenation
    returned 1 for known values (74 "unknown output" failures on a correct design):
    the bench tests each vector with `(^v) !== 1'bx`. (3) `force` on the state register
    drew a "sorry" message: each of the 16 states is written into the register by a
    hierarchical assignment with CLK low, and the bench checks that it took before it
    counts clocks. Ten hand-made mutations of the RTL (in scratch copies, not kept)
    were each caught, with 3 to 880 failures; the planted fault (the feedback without
    its inversion) gives 880.

38. **The flow's `make lvs` cannot read the cells' CDL.** KLayout's LVS deck of the
    platform stops at `rI12 VGND LO short` in sky130_fd_sc_hd__conb_1 ("Can't find a
    value for a R, C or L device"). The smallest own check stands in: Magic extracts
    the flow's GDS and netgen compares it with the flow's own powered netlist and the
    kit's cell netlists (escaped names such as `PH\[0\]` renamed first; netgen takes
    the kit's transistors as black boxes, so it compares connectivity, not sizes).
    The open item is `flow_make_lvs` in `signoff/pending`. The flow also writes its
    port shapes on datatype 16 only; flow/run.py copies them to 20 before the kit's
    KLayout DRC deck reads the GDS.

39. **The quad's common-mode charge shifted the LO crossing.** The switch pair's common
    source follows the falling gate down and pulls both gates with it through their
    gate-source capacitance: in the channel, ideally matched drivers crossed about
    100 mV under the centre (bottom -100, top -92 mV) and each line's rise lagged its
    fall by 14 ns. Grounded capacitance on the lines scales the crossing error by 1/C
    but leaves the delay error at dQ/I (+1 pF: -31 mV, +3 pF: -13 mV, 14 ns both
    times). Fix: a kick capacitor on each P output's drain, charged to VH while its
    line is low, hands the rising line that charge as its edge starts, and a fixed
    1 pF on each line makes what is left a small share over the corners. Kicks tried
    in the bottom driver at tt: 200 fF -53 mV, 400 fF -18 mV; the 8/8 MOS kick -1 to
    +2 mV (lodrv bench, schematic drivers, extracted core).

40. **Switches barely on at ss; a rise/fall ratio that moved with the corner.** A
    shortest pfet_01v8 with its source near 1 V dropped 0.27 V at 6 uA and an
    nfet_01v8 near VL, under body effect, 0.34 V: the fall current fell 20 to 25 % at
    ss. Fix: lvt switches 4/0.35. Plain diode references sat at V_GS (0.5 to 0.7 V)
    while the outputs cross at about 0.2 V, and the VDD-fed copy feeding the N
    reference lost headroom at ss: the fall-to-rise ratio ran from 0.95 to 1.05. Fix:
    level-shifted references (a shifter at a hundredth of the density puts the
    reference at the outputs' V_DS) and the N reference fed from VH by a P copy.
    An output leaving triode kicked its gate line by 37 mV at each edge start (half
    its gate as gate-drain capacitance): smaller outputs and 5 pF bypasses to each
    gate line's own level.

41. **The top layer's N side cannot run from the substrate.** VLOTL is 1.04 V at ss,
    where a substrate NMOS needs over 0.6 V of V_GS, its gate above VDD; a native
    nfet_03v3_nvt sat at V_GS of about 0 with its diode in triode (fall-to-rise ratio
    0.93 to 1.5). Fix: the top driver's N reference, outputs and bypass in a p-well at
    VL (deep n-well), its switches all PMOS.

42. **Second harmonic from slow tails.** P outputs in moderate inversion slowed the last
    part of each rise (top lines -58 dBc); 8/1 P units in weak inversion give -73 to
    -84 dBc. Slowing the L levels' loops (two replica units, for phase margin) made a
    line's two half-waves recover with different tails (bottom -55.8 dBc); the 35:1
    replica kept, the margin taken from 1/1 mirrors and a 0.37 uA tail, so the H and L
    loops cross over together: -61 to -64 dBc, at least 66 deg of margin. An lvt
    pass at L = 0.35 leaked more than its load at ff, 70 C (VLOBH at 1.91 V): L = 1 lvt
    PMOS pass, nfet_01v8 L = 0.5 NMOS pass. Kit limits met on the way: the sky130 NMOS
    bins end at L = 20.2 um (an L = 30 decap found no model) and nfet_01v8 W = 0.42
    L = 20 stops at ss ("Pclm is not positive"): the small sinks are L = 15.

43. **The clocked LO started in 70 us.** startup_clk (VDD ramped in 1 us from a dead
    operating point, RSTN at 10 us) gave t_start 75.6 us and the first LO edge 10.3 CLK
    after RSTN at tt. Three causes, each fixed in turn: (1) the sinking levels VLOBL
    and VLOTL only sink, so from 0 V they rose on their standing loads alone (about
    1 uA into 37 pF); a follower from VDD on each one's reference (XUBL, XUTL, lvt,
    off at the level by 0.2 to 0.3 V of V_GS) lifts each within a microsecond. (2) Each
    driver's P gate line follows VH through its bypass and only the shifter's 15 nA
    pulled it down; a diode XUPG from the line to DP lets the reference current do it.
    (3) The N gate line follows VL and only 15 nA lifted it, and it must end above DR
    and near or above VH: a first clamp from DR (XUNG) could lift it only to DR less a
    threshold and was removed. Fix: a detector on DR, which XPC pushes to VH while the
    N reference is off: a copy of XPC with its source on DR (XUO) takes the surplus,
    past a 15 nA sink it is mirrored 8-fold onto PF, and the shifter's mirror XPFC
    lifts NGB with a few uA; in operation DR sits 0.2 to 0.33 V under VH and the path
    is off (3.8 nA at ff, 70 C). At ff the top NGB overshoots to 1.57 V (1.36 V final)
    before PGB settles and is back by 3.5 us, before RSTN. The start-up bench also
    read each level sample by sample, and an edge's 20 to 25 mV dip is over 1 % of a
    level: it now reads each level's mean over every CLK period, and counts the phases
    to the CLK edge from which the gate lines run in order to the end of the record.
    After: t_start 5 / 12.5 / 5 us, phases 2.2 CLK at tt / ss / ff; every lodrv row
    within 0.07 mV of crossing and 0.5 dB of h2 of its value before.

44. **The levels' loop gain from the reference was wrong.** The first lolev bench drove
    each regulator's reference (VLOB, VLOT) and took T = G / (1 - G) from the level (or
    the feedback node) over the reference: it gave a negative T at low frequency. The
    level follows its reference at 1 / beta, a little above 1 (I_A's source has a
    finite output resistance), and the OTA's common-mode rejection (about 4,000) falls
    under the loop gain below a few kHz. Fix: the bench breaks each loop at the gate of
    its OTA's feedback-side input in a copy of the listed netlist (a test source in
    series; the gate draws no current) and reads T = -V(node) / V(gate).

45. **The clocked configuration took 23 minutes.** Its first whole sign-off run
    (`signoff run signoff/clocked.toml`, SIGNOFF PASS, every row met) took 22 min 51 s of
    wall time and 157 min of CPU on 8 cores, with up to 50 simulations at once (signoff
    runs the benches side by side and the command benches started all their runs
    together): with the pin mode's configuration after it, CI would have passed its
    30 minutes. Cause: the clocked channel simulates four to six times slower than the
    pin mode a simulated millisecond (a leak run without leak: 85 s for 0.4 ms at tt,
    21,000 points, half of them under 1 ns around the logic's events; 2,071 equations
    against the pin mode's fewer, the drivers and levels adding about 160 MOS devices,
    so each point costs about 4 ms against 1.8 ms), and its benches kept the pin mode's
    lengths. Changing the dac bridges' edges from 1 to 5 ns saved 17 % and bridging
    only the outputs in use 3 %: neither was kept (the logic's edges stay near a
    cell's). Fix: each run only as long as its measurement needs, and a command bench
    runs at most four simulations at once. demod_clk: 0.4 ms runs read over
    0.1..0.4 ms (15 LO periods); on the sign-off run's 0.75 ms records that window gives
    the gain within 1e-4 of the 0.25..0.75 ms window's (tt 11.8521 / 11.8523, ss 12.2561 /
    12.2569, ff 10.8712 / 10.8712 V/V, reset a). leak_clk: the gain runs 1.1 ms read over
    0.1..1.1 ms (one 1 kHz period; the gains within 0.002 dB of the 0.25..1.25 ms
    window's), the DC runs 0.25 ms read over 0.15..0.25 ms. The channel's leak offset
    still drifts there, as the pin mode's did (note 29), and falls in magnitude over the
    record: on the 0.4 ms records, LOIP's leak -0.396 uV over 0.2..0.4 ms, -0.442 uV over
    0.15..0.25 ms at tt, so the shorter window reads the rejection about 1 dB lower:
    53.66 / 52.71 dB at tt, 52.69 / 51.84 at ss, 54.51 / 53.38 at ff; conservative, and
    the row needs 45 dB. The Gilbert variant's offset, the static offsets and the floor
    agree to print precision. After: leak_clk at tt 10.6 min of CPU (3.6 min wall),
    demod_clk 6.0 min (1.7 min wall).

46. **Under mismatch the clocked channel leaks more than the pin mode.** `make leak-mc-clk
    SEED=7` (the leak_clk bench over 10 mismatch samples at tt, extracted core,
    2026-12-23, docs/records/leak_mc_clk.csv): every sample measured; rejection 32.21 to
    56.23 dB, mean 42.64 dB, mean - 3 sigma 20.09 dB; the channel's offsets -4.77 to
    +3.16 uV against the Gilbert variant's 180 to 198 uV. The pin mode's own record
    (note 30) gives 43.56 to 63.22, mean 52.39, mean - 3 sigma 34.35 dB, offsets -0.79
    to +0.42 uV: the clocked mode is about 10 dB worse, where the architecture expects
    its edges to remove most of the pin mode's fall (a switch pair's 1 mV of V_T
    mismatch moves its switching instant about 16 ns on the 0.2 V sine, 0.2 ns on an
    80 ns edge). The LO lines are not the cause: in the worst samples each line's own
    second harmonic is -58 to -68 dBc and each layer's duty within 0.03 % of half, as
    in the nominal run, and sample 70007 (56.2 dB) and 70008 (35.7 dB) have the same.
    Sample 70005 (-4.77 uV) run again with one group of cells' mismatch zeroed (the
    kit's mismatch_factor = 0 on their .subckt lines, in copies of its decks): drivers
    and levels zeroed -4.82 uV; the drawn core zeroed -0.41 uV (the nominal run's
    -0.44 uV); all but the core zeroed -0.40 uV. So the core's mismatch turns the
    clocked LO's leak into DC. Not traced further (which block of the core, and how a
    square line on INP and a square commutation make DC there); listed in
    `signoff/pending` (leak_mismatch_clk). The row leak_clk holds the nominal channel at
    every corner (at least 45 dB).

47. **Bench runs over 10 minutes in CI.** The clean-clone `.ci/run` of commit ea58cc1
    passed (SIGNOFF PASS for all three configurations) in 24 min 25 s of wall time and
    157 min of CPU, but two clocked benches ran past the 10 minutes a bench run may
    take there: gain_clk 826 to 850 s a corner (one 2.5 ms transient, while signoff ran
    every bench of the configuration at once) and leak_clk 721 s at tt. Fix: gain_clk
    runs 1.1 ms and reads one 1 kHz period from 0.1 ms (the leak bench's gain runs read
    the same, and gave the same gain within 0.003 dB: 21.287 against the 2 ms record's
    21.284 dB at tt; now 21.281 dB); the leak bench's two gain runs use the default
    reltol of 1e-3, as every gain run does, and its DC runs keep 1e-5 (a 0.3 ms gain run
    took 47.7 s at 1e-5, 23.2 s at 1e-3; the gains moved under 0.001 dB, the rejection
    from 52.7127 to 52.7131 dB at tt). leak_clk at tt: 6.5 min of CPU (10.6 before).
