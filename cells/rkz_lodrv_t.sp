* rkz_lodrv_t: LO driver of the top switch layer (LOQP/LOQN: two nfet_01v8 112/1
* gates a line, in weak inversion about 0.9 pF, plus 1 pF here). Moves LOP and LON
* between VL and VH (VLOTL/VLOTH) from the phase D and its complement DN (0/VDD, 1 ns
* edges); LOP is high while D is high.
*
* Ports: VDD VSS NB D DN VH VL LOP LON
*
* The circuit is rkz_lodrv_b's (its header gives the principle) with what the top
* levels need: VL is 1.04 V at ss, -10 C, 1.62 V, where an NMOS in the substrate
* cannot run from VL (body effect: over 0.6 V of V_GS at 0.5 uA, so its gate would
* sit above VDD). The N reference, the N outputs and their bypass therefore sit in
* their own p-well, in a deep n-well, tied to VL (about 0.43 V of V_GS at ss); the
* switches to VL are PMOS, which pass levels above 0.9 V at every corner. Both sides
* have 22 units (about 9 uA); the kick capacitors are larger than rkz_lodrv_b's,
* for the top pair's larger gates.
*
* Static current 1.0 uA at tt, as rkz_lodrv_b. Bodies: PMOS in an n-well at VH (but
* XPFD/XPFC at VDD); the N side's NMOS in a p-well at VL; the sinks from NB and the
* start-up mirror XUD/XUM in the substrate.
* Sizes from ngspice runs at tt/ss/ff (schematic), the lodrv bench in the channel.
* ad/as/pd/ps: W*0.29 and 2*(W+0.29) (per unit where m is given).

.subckt rkz_lodrv_t VDD VSS NB D DN VH VL LOP LON

* ---------------------------------------------------------------- reference current
* XSR: 3.3/8 of NB (diode 10/1 at 5.1 uA), 0.40 uA; L=8 for a flat copy over V_DS.
XSR   CR  NB VSS VSS sky130_fd_pr__nfet_01v8 w=3.3 l=8 ad=0.957 as=0.957 pd=7.18 ps=7.18
* XCR: cascode (gate NB, 16/0.5 lvt so that CR sits near 0.2 V): the copy does not
* see DP, which moves 0.35 V over the corners.
XCR   DP  NB CR  VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* shifter biases: 0.42/15 of NB, about 15 nA each (a thirtieth of I_REF)
XSPS  PGB NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSFD  PF  NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XSDR takes back from DR what XPFC puts in through the N shifter, so that the N
* reference carries the P copy's current alone.
XSDR  DR  NB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XPFD/XPFC: the N shifter's 15 nA from VDD (NGB is above VH); 1/8 for a flat copy.
XPFD  PF  PF  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPFC  NGB PF  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- rise: P side at VH
* XPR: the P unit, 8/1 lvt: 0.4 uA at 0.05 uA a square, weak inversion, so that
* the outputs stay saturated to within 0.1 V of VH and a rise ends as fast as a fall
* (a slower end of one edge costs second harmonic like a delay).
XPR   DP  PGB VH  VH  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* XPS: shifter, 8/0.5 at 15 nA: V_SD of XPR about 0.2 V.
XPS   PGB PGB DP  VH  sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* XPOP/XPON: 22 units each, 9.1 uA: a 10-90 % rise of about 70 ns.
XPOP  PP  PGB VH  VH  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=22
XPON  PN  PGB VH  VH  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=22
* XPC: one unit, the N reference's current from VH; V_SD about 0.23 V (near XPR's).
XPC   DR  PGB VH  VH  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* XCPG: PGB bypass to VH, 10 x 20/2 lvt (about 5 pF): the output that starts a rise
* leaves triode and kicks PGB through its gate-drain capacitance; this keeps the
* kick to a few mV. L=2 so the bypass acts within a nanosecond.
XCPG  VH  PGB VH  VH  sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10
* start-up clamp: from power-up PGB follows VH through XCPG and only the shifter's
* 15 nA would pull it down (0.5 V in 5 pF: over 100 us). XUPG, a diode from PGB to DP,
* lets the reference current take it down while PGB stands above DP by a threshold;
* in operation PGB sits 0.2 V under DP and XUPG is off.
XUPG  PGB PGB DP  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- fall: N side at VL
* p-well at VL (deep n-well): no body effect, the gates stay under VDD at ss.
* XNR: the N unit, 4/1 lvt at 0.4 uA (weak inversion): NGB about 0.45 V over VL,
* 0.12 V under VDD at ss, -10 C, 1.62 V, where XPFC still conducts.
XNR   DR  NGB VL  VL  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XNS: shifter, 8/0.5 at 15 nA: V_DS of XNR about 0.11 V.
XNS   NGB NGB DR  VL  sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* XNOP/XNON: 22 units each, W=3.45 (not 4): the outputs' drain voltage during a fall
* and the gate kick add about 16 % to the ratio; this sets the fall current equal to
* the rise current (crossing within 2.5 mV at tt, ss and ff, ideal levels).
XNOP  NP  NGB VL  VL  sky130_fd_pr__nfet_01v8_lvt w=3.45 l=1 ad=1.0 as=1.0 pd=7.48 ps=7.48 m=22
XNON  NN  NGB VL  VL  sky130_fd_pr__nfet_01v8_lvt w=3.45 l=1 ad=1.0 as=1.0 pd=7.48 ps=7.48 m=22
* XCNG: NGB bypass to VL, as XCPG.
XCNG  VL  NGB VL  VL  sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10
* start-up: NGB follows VL through XCNG and only XPFC's 15 nA would lift it (about
* 0.8 V in 5 pF: over 100 us). While XNR takes less than XPC gives, DR rises to VH
* and XUO (XPC's unit with its source on DR) takes the difference; what passes XUT
* runs the diode XUD, and XUM pulls PF down with 8 times that: XPFC lifts NGB with a
* few uA until XNR carries XPC's current. In operation DR sits 0.2 to 0.33 V under
* VH, XUT holds SU at VSS and XUM is off: no static current.
* XUO: 8/1 lvt as XPC, n-well at VH: it passes XPC's current only with DR near VH,
* and a few nA with DR where it runs (4 nA at ff, 70 C, 1 % of I_REF).
XUO   SU  PGB DR  VH  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* XUT: 0.42/15 of NB (15 nA; 30 nA at ff, 70 C): XUO's leak in operation stays under it.
XUT   SU  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XUD/XUM: 1/1 diode and 8 copies: a few uA from PF, NGB's 5 pF charged in 1 to 2 us.
XUD   SU  SU  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUM   PF  SU  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8

* ---------------------------------------------------------------- load shaping
* XKP/XKN: kick capacitors, 9.4/9.4 lvt MOS to VSS on the P outputs' drains (about
* 0.80 pF). While a line is low its P output sits at VH; when the line starts to
* rise, this charge goes into it. It is the common-mode charge that the quad takes
* at every edge: the switch pair's common source follows the falling gate down and
* pulls both gates with it through their gate-source capacitance, so that without
* the kick the lines cross about 100 mV under their centre and each line's rise
* lags its fall by 14 ns (design notes). MOS, so that it tracks the quad's gates
* over the corners.
XKP   VSS PP  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=9.4 ad=2.726 as=2.726 pd=19.38 ps=19.38
XKN   VSS PN  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=9.4 l=9.4 ad=2.726 as=2.726 pd=19.38 ps=19.38
* XCLP/XCLN: 28/4 lvt MOS (about 1 pF) on each line: the quad's gates in weak inversion
* are only about 0.8 pF, and this fixed part makes what is left of the kick's
* mismatch with the quad over the corners a small share (crossing within 3 mV).
XCLP  VSS LOP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
XCLN  VSS LON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58

* ---------------------------------------------------------------- switches
* lvt 4/0.35, all PMOS (every node here is above 0.9 V): under 2 kohm at ss.
* LOP: on to VH while D is high (gate DN), on to VL while D is low (gate D).
XSPP  LOP DN  PP  VH  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNP  NP  D   LOP VH  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* LON: the same from D and DN exchanged.
XSPN  LON D   PN  VH  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNN  NN  DN  LON VH  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rkz_lodrv_t
