# rakzdemod design notes

Each design failure met while building the first-cut channel: what was seen, its
cause and the fix. Figures are from the schematic (ngspice 45 through
`signoff sim signoff/rakzdemod.toml BENCH --corner C`, December 2026) unless a
note says otherwise; none is from a model or an extracted layout yet.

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
    failure). Found by the post-script tests; fix: it reads exactly comp0..comp7
    and names any other `comp*.dat` as an error.

## Known limits of this first cut

- The Gilbert variant's gain stands 0.91 / 0.86 / 0.99 dB above the channel's at
  tt / ss / ff (leak bench): inside the design review's 1 dB check, with almost
  no margin at ff (70 C widens both layers' transitions). The leak bench stops
  with an error beyond 1 dB. Remedies not tried yet: cascoded outputs (costs
  the headroom the compression row needs) or a lower R_eff with a larger Gm.
- p1db is 51.8 mV against 50 mV at ss: 3.6 % of margin.

- NB holds its +/-10 % only at the three paired corners: at the crossings it
  runs 4.08 uA (ss, 70 C) to 6.33 uA (ff, -10 C) (bias bench, run by hand at
  those conditions). The crossings are on the pending list.
- nfet_01v8 sinks at L = 1 run about 18 % above their ratio at V_DS near 0.9 V
  (the bias buffers' sinks); the channel's own sinks sit at 0.2 to 0.5 V.
- The input pins settle with the electrode network's 3.8 ms time constant:
  t_ready is 11 to 12.5 ms, not the "few ms" of the plan; t_start (the bias
  levels) is under 3 us.
- The noise estimate is dominated by the top switches' flicker through the LOQ
  transitions (about 40 %), then the followers and the gm pair's folded
  flicker; the plan expected the bleeds to dominate. Estimate from frozen-LO
  .noise runs, schematic.
