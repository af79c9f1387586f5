* rkz_lodrv_b: LO driver of the bottom switch layer (LOIP/LOIN: two nfet_01v8_lvt
* 160/0.5 gates a line, in weak inversion about 0.8 pF, plus 1 pF here). Moves LOP
* and LON between VL and VH (VLOBL/VLOBH) from the phase D and its complement DN
* (0/VDD, 1 ns edges); LOP is high while D is high.
*
* Ports: VDD VSS NB D DN VH VL LOP LON
*
* Circuit. Each line is a current-starved stage whose rails are the levels: a PMOS
* current source from VH and an NMOS current sink to VL, each behind a switch. A line
* slews at I/C and stops at its level because the source (or sink) runs out of V_DS
* there: clamped at VH and VL, no static current in the output stage. Rise and fall
* currents come from one reference current I_REF (NB, 0.40 uA):
*   I_REF -> P reference XPR at VH -> PGB -> P outputs (rise, 16 x)
*                                  -> P copy XPC -> N reference XNR at VL -> NGB
*                                     -> N outputs (fall, 16 x)
* The crossing level of LOP and LON and each line's rise/fall delay match follow the
* ratio of the rise and fall currents: 1 % of mismatch moves the crossing about 1 mV
* and a line's delay match about 0.5 ns (design notes).
*
* The quad's switch pair is a load with a common-mode appetite: its common source
* follows the falling gate down and pulls both gates with it. A kick capacitor on
* each P output's drain (charged to VH while its line is low) hands the rising line
* that common-mode charge as the edge starts, and a fixed 1 pF on each line makes
* what is left over the corners a small share.
*
* Each reference is a diode with a level shift: a small shifter (XPS, XNS) at a
* hundredth of the reference's current density lifts the gate above the drain
* (n V_T ln(density ratio), about 0.2 V), so that the reference works at a V_DS of
* 0.15 to 0.3 V, where the outputs are while their line crosses (a plain diode would
* sit at V_GS, 0.5 to 0.7 V, and the outputs' drain-voltage dependence would then
* differ by corner). The shifters are single nodes with their reference, so the loop
* is stable like a diode. The P copy XPC feeds the N reference from VH at about the
* same V_SD as XPR, so nothing in the rise/fall ratio depends on VDD.
*
* Static current: I_REF from VH to VSS, I_REF from VH to VL, the shifters' bias
* (about 15 nA each) from VDD: 1.0 uA at tt. VH and VL (rkz_lolev) take the edges'
* charge, about 0.7 pC a line and edge.
*
* Bodies: every PMOS in an n-well at VH (no body effect on the current sources),
* but XPFD/XPFC at VDD; NMOS in the substrate.
* Sizes from ngspice runs at tt/ss/ff (schematic), the lodrv bench in the channel.
* ad/as/pd/ps: W*0.29 and 2*(W+0.29), the kit's minimum diffusion extension (per unit
* where m is given).

.subckt rkz_lodrv_b VDD VSS NB D DN VH VL LOP LON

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
* XPOP/XPON: 16 units each, 6.6 uA: a 10-90 % rise of about 85 ns.
XPOP  PP  PGB VH  VH  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
XPON  PN  PGB VH  VH  sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=16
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
* XNR: the N unit, 0.5/2 lvt at 0.4 uA (moderate inversion); NGB stays 0.19 V under
* VDD at ss, -10 C, 1.62 V, where XPFC still conducts.
XNR   DR  NGB VL  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* XNS: shifter, 1/0.5 at 15 nA: V_DS of XNR about 0.16 V.
XNS   NGB NGB DR  VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* XNOP/XNON: 16 units each, the fall current.
XNOP  NP  NGB VL  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
XNON  NN  NGB VL  VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
* XCNG: NGB bypass to VL, as XCPG.
XCNG  VL  NGB VL  VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10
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
* XKP/XKN: kick capacitors, 8/8 lvt MOS to VSS on the P outputs' drains (about
* 0.58 pF). While a line is low its P output sits at VH; when the line starts to
* rise, this charge goes into it. It is the common-mode charge that the quad takes
* at every edge: the switch pair's common source follows the falling gate down and
* pulls both gates with it through their gate-source capacitance, so that without
* the kick the lines cross about 100 mV under their centre and each line's rise
* lags its fall by 14 ns (design notes). MOS, so that it tracks the quad's gates
* over the corners.
XKP   VSS PP  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKN   VSS PN  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* XCLP/XCLN: 28/4 lvt MOS (about 1 pF) on each line: the quad's gates in weak inversion
* are only about 0.8 pF, and this fixed part makes what is left of the kick's
* mismatch with the quad over the corners a small share (crossing within 3 mV).
XCLP  VSS LOP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
XCLN  VSS LON VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58

* ---------------------------------------------------------------- switches
* lvt 4/0.35: under 2 kohm at ss (a 13 mV drop at 6.6 uA); L=0.35, since the kit's
* shortest pfet_01v8 barely turns on at ss with its source near 1 V.
* LOP: on to VH while D is high (PMOS gate DN), on to VL while D is low (NMOS gate DN).
XSPP  LOP DN  PP  VH  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNP  LOP DN  NP  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* LON: the same from D.
XSPN  LON D   PN  VH  sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSNN  LON D   NN  VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rkz_lodrv_b
