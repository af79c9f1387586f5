# rakzdemod review table

The plan's design review found ten faults (R1 to R10). Each row names what in
this project answers it and the figure or test that shows it closed, or says
"open" and why. Figures are from the schematic (ngspice 45 via `signoff sim`,
December 2026); none is from a model or an extracted layout yet.

| # | fault in the plan | fix in the project | shown by | state |
|---|---|---|---|---|
| R1 | static LO states cannot pass the LO coupling capacitors | `benches/board.sp`: held pairs DC-driven through their 1 kohm at V(VLOx) +/- A_LO read from the run's own .op, 1 nF bypassed in that run (`loi_hold`, `loq_hold`) | leak bench: held pair 0.3996 V apart (fails below 0.35 V); Gilbert gain 21.08 dB next to the channel's 20.17 dB at tt (fails beyond 1 dB); cmfb bench prints each frozen state's switch currents (29.1 / 0.0003 uA held, 14.5 / 14.5 uA at the crossing, tt) | closed |
| R2 | the 90 deg LO starts at its peak | every generator starts at its mean (cosine by TD = 3T/4, minus cosine by T/4); 1 nF LO coupling | every channel post script calls `measure.lo_mean_ok` on each running LO pair; `tests/test_measure.py` feeds a decaying offset (5 % of A_LO, both signs) that fails | closed |
| R3 | demod referred to the excitation, sign unchecked | `benches/demod.py`: signed in-phase step of V(INP) - V(INN) projected on the fundamental of sgn(LOI)*sgn(LOQ) from the same runs' LO pins; quadrature printed; quad wired so a positive in-phase input gives a positive output | `tests/test_measure.py` projections at 0 and +/-50 deg in both signs; demod_tt +10.17 V/V at tt (in-phase step 15.4 uV, quadrature -18.5 uV) | closed |
| R4 | bias start-up loaded by the pin networks | pin resistors 1 Mohm res_high_po (3,076 squares); every level buffered (OTA + pass device) so the pins' charging current never reaches a replica | bias bench: sag 0.04 to 0.06 % while the pin capacitors charge; startup bench: buffer phase margins 68.4 to 82.6 deg over tt, ss, ff (the bench fails below 55); startup bench with the board: t_start 2.7 to 3.0 us, t_ready 11 to 12.5 ms, 100 us ramp 84 to 95 us | closed |
| R5 | the model bench was circular | model parameters from block runs, composed in the model's equations | nothing yet: the model, its bench and the row model_agree are not built | open (pending `model`) |
| R6 | CMFB OTA and bleeds have no headroom at ss | bleeds and OTA mirror in pfet_01v8_lvt at equal current density; OTA pair in nfet_01v8 (low tail) | cmfb bench at ss: least OTA V_DS - V_DSsat 191 mV, output CM error -0.16 mV; compression bench at ss prints the CMFB tail node at the 1 dB point | closed for the OTA; the compression bench prints the tail node, not every OTA device |
| R7 | the offset budget did not close | bleeds 1,600 um^2 each, top switches 112 um^2, followers 8 um^2, matched halves as separate instances | offset row met: -1.45 to +1.30 mV (mean +/- 3 sigma of 30 samples, seed 7, tt); each source's share from a sensitivity run: not run | open: the per-source shares are not computed yet |
| R8 | the ss headroom window did not hold the swing | follower nfet_01v8_lvt, sinks V_DSsat 0.075 V, VCMREF at the window's centre (1.17 V, flat), IF cap 77 pF (residue 5.8 % at ss) | compression bench at ss, at the run nearest the 1 dB point (55 mV): OP/ON 0.862 to 1.477 V, OUTP/OUTN 0.234 to 0.762 V, gm sinks' V_DS >= 0.203 V, bleeds' V_SD >= 0.143 V; p1db 51.8 mV | closed |
| R9 | CMFB compensation at PG to ground needs hundreds of pF | Miller caps 5 pF from PG to OP and to ON, 1 pF feed-forward caps across R_CM | cmfb_pm 79.8 to 82.0 deg at tt, ss, ff, crossover about 215 kHz, loop gain 64 to 70 dB; the right-half-plane zero is inside the .ac loop gain but not printed on its own | closed |
| R10 | a floor clamp can pass a missing injection | `benches/leak.py` proves each run's injection at INP (within a factor of 2 of 0.5 pF, the LO pin amplitude and the line impedance) and its 50/150 kHz (200 kHz for the Gilbert) lines at the output before it clamps; the floor is measured in every run | leak at tt: injections 119.0 uV against 120.9 uV expected, floor 1.1e-6 uV; `tests/test_measure.py`: clamped case, missing injection (0 and 1/10), NaN in both argument orders | closed |
