* rkz_lolev: the LO drivers' levels, made from the replica levels of rkz_bias.
*   VLOBH = VLOB + 0.2 V, VLOBL = VLOB - 0.2 V   (bottom layer, rkz_lodrv_b)
*   VLOTH = VLOT + 0.1 V, VLOTL = VLOT - 0.3 V   (top layer, rkz_lodrv_t)
* VLOB and VLOT are rkz_bias's buffered replica levels (gate loads only here). The top
* pair is centred 0.1 V below VLOT so that VLOTH keeps 150 mV under VDD at ss, -10 C,
* 1.62 V (design review L2); the amplitude is 0.2 V on both layers (Q5).
*
* Ports: VDD VSS NB VLOB VLOT VLOBH VLOBL VLOTH VLOTL
*
* Each level is a regulator: the level less (or plus) I_A*R_A, with I_A = 0.5 uA from
* NB and R_A a res_high_po (400 kohm for 0.2 V), is held equal to its replica level
* by an OTA. H levels source (PMOS pass from VDD), L levels sink (NMOS pass to VSS):
* a driver takes every rising edge's charge from its H level and puts every falling
* edge's charge into its L level. The standing loads are I_A and the drivers' own
* reference currents (0.85 uA from each H, 0.43 uA into each L).
*
* Recovery. An edge takes 0.56 pC (bottom) or 0.8 pC (top) in about 80 ns; the 29 pF
* bypass on each level turns that into a 20 to 30 mV dip, which must be under 1 mV
* 1 us later: an output conductance of about 180 uS (a 0.16 us time constant). The
* OTA's output current drives a small diode-connected replica of the pass device
* (1/35 of it, biased at 50 nA), so the pass current follows the OTA's output current
* 35-fold: about 180 uS from a 5 uS input pair. The level is the loop's dominant pole
* (its bypass); the replica's gate node is the second, at about 3x the 1 MHz
* crossover. The H and L levels cross over together (0.9 to 1 MHz): a line follows
* its level back after each edge, and an L level slower than its H level would
* leave each half-wave its own tail, a second harmonic (design notes).
*
* Current: I_A 4 x 0.5 uA, OTA tails 2 x 0.44 + 2 x 0.37 uA (the L levels' OTAs fold
* their output, twice their tail), replica biases 4 x 50 nA, bias diodes 0.55 uA:
* 5.6 uA at tt.
*
* Sizes from ngspice runs at tt/ss/ff (schematic), the lodrv bench in the channel.
* ad/as/pd/ps: W*0.29 and 2*(W+0.29) (per unit where m is given). Resistors
* res_high_po 0.35 um wide (a width the kit's generator draws), about 1 kohm an um.

.subckt rkz_lolev VDD VSS NB VLOB VLOT VLOBH VLOBL VLOTH VLOTL

* ---------------------------------------------------------------- bias
* XPBS/XPBD: I_A (3.55/8 of NB, 0.5 uA) into a PMOS diode, line PB for the L levels'
* I_A sources; 8/8 for a flat copy.
XPBS  PB  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=3.55 l=8 ad=1.03 as=1.03 pd=7.68 ps=7.68
XPBD  PB  PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* XPTS/XPTD: 50 nA (0.42/4 of NB) into a PMOS diode, line PT for the L levels' replicas.
XPTS  PT  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTD  PT  PT  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---------------------------------------------------------------- VLOBH = VLOB + 0.2 V
* XRBH: R_A, 400 kohm; FBH = VLOBH - I_A*R_A is held at VLOB.
XRBH  VLOBH FBH VSS   sky130_fd_pr__res_high_po w=0.35 l=400
* XIBH: I_A from FBH, 3.55/8 of NB.
XIBH  FBH NB  VSS VSS sky130_fd_pr__nfet_01v8 w=3.55 l=8 ad=1.03 as=1.03 pd=7.68 ps=7.68
* OTA: tail 3.6/8 of NB (0.44 uA); pair 4/1 in weak inversion (5 uS each); lvt
* mirror 2/2. FBH drives the mirror diode, so VLOBH up -> GBH up -> less pass current.
XTBH  TBH NB  VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=8 ad=1.044 as=1.044 pd=7.78 ps=7.78
XABH  MBH FBH TBH VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBBH  GBH VLOB TBH VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMBH MBH MBH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOBH GBH MBH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica XRPBH (one pass unit, diode) biased by XRSBH (0.42/4 of NB, 50 nA): GBH is
* a low-impedance node, the pass current 35 times the replica's.
XRPBH GBH GBH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSBH GBH NB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass: 35 units, 1.75 uA at rest; lvt so that it stays saturated with the 150 mV of
* V_SD that VLOTH has at ss; L=1 keeps its leakage at ff, 70 C under the load.
XPSBH VLOBH GBH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=35
* bypass: 8 x 20/20 (about 29 pF), strongly inverted at these levels; its channel
* resistance times its capacitance is 2 ns.
XCBH  VSS VLOBH VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8

* ---------------------------------------------------------------- VLOBL = VLOB - 0.2 V
* XRBL: R_A; FBL = VLOBL + I_A*R_A is held at VLOB.
XRBL  FBL VLOBL VSS   sky130_fd_pr__res_high_po w=0.35 l=400
* XIBL: I_A into FBL, 8/8 of PB.
XIBL  FBL PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* OTA folded to ground (the NMOS pass needs its gate near 0.45 V, under the pair's
* tail): pair as above, tail 3/8 (0.37 uA, so that it crosses over with VLOBH); lvt
* diodes on both sides; XCABL copies the FBL side into GBL, XCBBL and the NMOS mirror
* XKDBL/XKCBL take the VLOB side out of it. The mirrors are 1/1: half the signal
* passes two of them, and their poles cost phase at the crossover.
* VLOBL up -> FBL up -> more current into GBL -> more pass current.
XTBL  TBL NB  VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XABL  MABL FBL TBL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBBL  MBBL VLOB TBL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMABL MABL MABL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBBL MBBL MBBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCABL GBL MABL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBBL KBL MBBL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKDBL KBL KBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCBL GBL KBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica XRNBL (one pass unit, diode) biased by XRQBL (0.42/8 of PT, 50 nA).
XRNBL GBL GBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRQBL GBL PT  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass: 35 units, 1.75 uA at rest.
XPNBL VLOBL GBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=35
* bypass: 8 x 20/20 lvt (about 29 pF; lvt, so that it is inverted at 0.58 V, ff).
XCBL  VSS VLOBL VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8
* start-up: the level only sinks, so from 0 V it would rise on its standing loads
* alone (about 1 uA into 37 pF: 70 us). XUBL, a follower from VDD on the reference,
* lifts it to about VLOB - 0.4 V within a microsecond and is off at the level
* (V_GS 0.2 V, well under its threshold with body effect: nA at ff, 70 C).
XUBL  VDD VLOB VLOBL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------- VLOTH = VLOT + 0.1 V
* as VLOBH, R_A 200 kohm
XRTH  VLOTH FTH VSS   sky130_fd_pr__res_high_po w=0.35 l=200
XITH  FTH NB  VSS VSS sky130_fd_pr__nfet_01v8 w=3.55 l=8 ad=1.03 as=1.03 pd=7.68 ps=7.68
XTTH  TTH NB  VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=8 ad=1.044 as=1.044 pd=7.78 ps=7.78
XATH  MTH FTH TTH VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBTH  GTH VLOT TTH VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMTH MTH MTH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOTH GTH MTH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPTH GTH GTH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSTH GTH NB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPSTH VLOTH GTH VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=35
XCTH  VSS VLOTH VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8

* ---------------------------------------------------------------- VLOTL = VLOT - 0.3 V
* as VLOBL, R_A 600 kohm
XRTL  FTL VLOTL VSS   sky130_fd_pr__res_high_po w=0.35 l=600
XITL  FTL PB  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTTL  TTL NB  VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XATL  MATL FTL TTL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBTL  MBTL VLOT TTL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMATL MATL MATL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBTL MBTL MBTL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCATL GTL MATL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCBTL KTL MBTL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKDTL KTL KTL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCTL GTL KTL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNTL GTL GTL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRQTL GTL PT  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPNTL VLOTL GTL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=35
XCTL  VSS VLOTL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8
* start-up follower, as XUBL (V_GS 0.3 V at the level, with 1 V of body bias)
XUTL  VDD VLOT VLOTL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rkz_lolev
