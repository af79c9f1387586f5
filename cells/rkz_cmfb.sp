* rkz_cmfb: five-transistor OTA common-mode feedback with Miller compensation.
* VCMS (the sensed output CM) on the mirror-diode side, VCMREF on the output side:
* a CM rise lifts PG, the bleeds give less current and R_L pulls the CM back down.
* Loop (tt): OTA about 60 dB, bleed stage about 20 dB; non-dominant pole at the
* output CM node (about 1-2 MHz), so the dominant pole is split from PG by Miller
* caps to OP and ON, not by a grounded cap (design review R9).
.subckt rkz_cmfb VDD VSS VCMS VCMREF PG NB OP ON
* pair: nfet_01v8 (not lvt) so the tail sits low and PG may fall to about 0.8 V at ss;
* W/L = 1/4 in strong inversion: gm about 20 uS keeps the loop's crossover near 300 kHz
XM1  DA  VCMS   T   VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2  PG  VCMREF T   VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* mirror: pfet_01v8_lvt, W/L = 3 at 2.5 uA (the bleeds: 150 at about 22 uA, a
* lower density, so PG sits a little above the mirror diode when the loop balances;
* the OTA's gain makes the CM error of that small, printed by the cmfb bench) (R6)
XM3  DA  DA  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM4  PG  DA  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
* tail: one NB unit, 5 uA
XM5  T   NB  VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Miller caps: 5 pF each (50 x 50 um MIM); they also load OP and ON for the IF filter
XCMP PG  OP  sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCMN PG  ON  sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends rkz_cmfb
