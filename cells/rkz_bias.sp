* rkz_bias: bias block of rakzdemod. Beta multiplier (K = 4, res_high_po) with a
* start-up that turns off, a V_GS/R current for the sink line NB, and three replica
* legs whose levels follow process and temperature (the architecture: the levels are
* made from replicas of the devices they bias), each buffered so that the pin
* networks (1 Mohm into 1 nF that starts at 0 V, the design review, R4) cannot make
* it sag.
*
* Ports
*   NB      gate line of every NMOS sink: a diode nfet_01v8 W=10 L=1 at NB carries 5 uA
*   VGM     input-pair gate level: 0.22 V + V_GS(nfet_01v8 W=48 L=0.5, 30 uA, source at 0.22 V)
*   VLOB    bottom switch layer DC: 0.35 V + V_GS(nfet_01v8_lvt W=160 L=0.5, 15 uA, source at 0.35 V)
*   VLOT    top switch layer DC: 0.62 V + V_GS(nfet_01v8 W=112 L=1, 15 uA, source at 0.62 V)
*   VCMREF  output common-mode reference, 0.62 V + 0.55 V, ground-referenced; gate load only
*
* Currents, typical corner: beta multiplier 2 x 2.0 uA; V_GS/R line 2.6 uA plus
* 1.1 uA for its gain device; NB 5.1 uA (7.1 uA sourced, 2.0 uA taken back);
* each level leg 3.0 uA replica + 0.6 to 0.7 uA PTAT top-up + 2 uA OTA tail +
* 4.8 uA output stage, about 10.5 uA. Total about 44 uA (budget 50 uA).
*
* How the levels track. Each level is offset + V_GS(replica), the replica scaled
* from the target device at its current density (W/10 at 3 uA for VGM, W/5 at 3 uA
* for VLOB and VLOT) with its source on the offset node, bulk at VSS (same body
* effect). The offset is I*R on a res_high_po resistor, I being a mix of the V_GS/R
* current (its I*R goes like V_GS, falling at the fast hot corner) and the beta
* multiplier's PTAT current (its I*R goes like n*VT*ln4, rising there); the mix is
* the one that holds the offset flat over the three corners. A 5-transistor OTA with
* a PMOS pass device copies each replica level onto its pin with an output
* impedance of about 200 ohm at low frequency (the pins' peak load, 2 x level /
* 1 Mohm, moves a level by about 0.04 %), and that current never flows through the
* replica or its offset resistor.
*
* NB = 7.1 uA of I_V copies less 2.0 uA of I_P copies (weights 1.4 and -0.4 of the
* result): the PTAT part taken back cancels what is left of the V_GS/R current's
* spread over the three corners (res_high_po +11 % at the slow corner).
*
* Sizes come from ngspice runs at tt/ss/ff (schematic); see the bias bench.
* ad/as/pd/ps: W*0.29 and 2*(W+0.29), the kit's minimum diffusion extension.

.subckt rkz_bias VDD VSS NB VGM VLOB VLOT VCMREF

* ---------------------------------------------------------------- beta multiplier
* PMOS mirror 1:1; L=8 for output resistance (the PTAT current's supply rejection).
XP1   NG PB VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XP2   PB PB VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* N1 unit, diode; 2 uA in W/L=5: moderate inversion, so n*VT*ln4 = 50 mV sets I_P.
* L=4 keeps N2's drain-voltage dependence (supply rejection) down.
XN1   NG NG VSS VSS  sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* N2 = K = 4 units in parallel, separate instances (K is a ratio of matched devices).
XN2A  PB NG SR VSS   sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2B  PB NG SR VSS   sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2C  PB NG SR VSS   sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XN2D  PB NG SR VSS   sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* R_BM: 80 squares, 26 kohm: I_P = 52 mV / 26 kohm = 2.0 uA at tt.
XRBM  SR VSS VSS     sky130_fd_pr__res_high_po w=1 l=80

* ---------------------------------------------------------------- start-up
* Dead state: NG = 0, PB = VDD, NB = 0. XSPU (gate on NB, fully on while NB = 0)
* pulls KS high and XSU pulls PB down: the mirrors conduct and the loop starts.
* Alive: NG turns XSSD on, KS falls to a few mV and XSU is off (pA); XSPU then sees
* V_SG = VDD - NB and draws 0.06 uA (tt) to 0.2 uA (ff) through XSSD.
* XSPU: 0.42/20, the weakest pull-up that still lifts KS within the 1 us ramp.
XSPU  KS NB VDD VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XSSD: 2/1, pulls KS to a few mV against XSPU once NG is up.
XSSD  KS NG VSS VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XSU: 1/1, enough to pull PB down within the ramp; off (V_GS = KS) once alive.
XSU   PB KS VSS VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- V_GS/R current I_V
* MA sets X = V_GS(MA); MB follows so that R_X carries I_V = V_GS(MA)/R_X; MB's
* current is I_V, taken by the PMOS diode XPV (line PV). MA is biased by a copy of
* I_V (XPY) plus a PTAT kick (XPYK) so the loop cannot rest at zero while the beta
* multiplier runs.
* MA: 2/2 at 1.1 uA, V_GS about 0.64 V at tt.
XMA   Y X VSS VSS    sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* MB: lvt, so that it still conducts with its drain PV at 0.81 V (ss, -10 C, 1.62 V)
* only 0.14 V above X; it is a follower inside the loop, so a low V_DS only lifts Y.
XMB   PV Y X VSS     sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R_X: 760 squares, 250 kohm: I_V = 0.64 V / 250 kohm = 2.6 uA at tt.
XRX   X VSS VSS      sky130_fd_pr__res_high_po w=1 l=760
* XPV: line PV diode, 2.6 uA in 20/8; every PV copy below is W/20 of I_V per um.
XPV   PV PV VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
* XPY: 6/8 of line PV, 0.8 uA into MA.
XPY   Y PV VDD VDD   sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* XPYK: 2/8 of line PB, 0.3 uA PTAT kick into MA.
XPYK  Y PB VDD VDD   sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- NB
* XPNB: 54/8 of line PV, 7.1 uA; XSNB: 20/4, a copy of N1, takes 2.0 uA of PTAT
* current back; the diode XNB (the contract device, W=10 L=1) keeps 5.1 uA.
XPNB  NB PV VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=54 l=8 ad=15.66 as=15.66 pd=108.58 ps=108.58
XSNB  NB NG VSS VSS  sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XNB   NB NB VSS VSS  sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---------------------------------------------------------------- leg VGM
* Replica stack: XPVGM (22.9/8 of PV, 3.0 uA) into the diode XRGM, a W/10 copy of the
* input device (4.8/0.5 at 3 uA = 30 uA in 48/0.5); XPBGM (7.39/8 of PB, 0.73 uA)
* tops up the offset node SGM; R_OGM (170.31 squares, 56 kohm) makes SGM about 0.22 V.
XPVGM GGM PV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22.9 l=8 ad=6.641 as=6.641 pd=46.38 ps=46.38
XRGM  GGM GGM SGM VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 ad=1.392 as=1.392 pd=10.18 ps=10.18
XPBGM SGM PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7.39 l=8 ad=2.143 as=2.143 pd=15.36 ps=15.36
XROGM SGM VSS VSS    sky130_fd_pr__res_high_po w=1 l=170.31
* Buffer: OTA (pair 4/1 at 1 uA each, tail 4/1 from NB = 2 uA, lvt mirror 2/2 so that
* it leaves the pair headroom at 1.62 V), pass XPSGM (lvt 10/2: 4.8 uA plus the pins'
* up-to-2.5 uA; V_SG 0.6 to 0.8 V over the corners), sink XSKGM (8/1 from NB, 4.8 uA quiescent).
* The pin side (XAGM) drives the mirror diode, so VGM up -> OGM up -> less pass current.
XTGM  TGM NB VSS VSS   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XAGM  MGM VGM TGM VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBGM  OGM GGM TGM VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMGM MGM MGM VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOGM OGM MGM VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSGM VGM OGM VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSKGM VGM NB VSS VSS   sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Miller compensation OGM -> VGM: 0.8 pF MIM (20x20 um) in series with 80 squares
* (26 kohm, above 1/gm of the pass device, so the zero moves into the left half-plane).
* Phase margin 68 to 82 deg over the corners with the pin networks attached.
XCCGM OGM ZGM sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRZGM ZGM VGM VSS      sky130_fd_pr__res_high_po w=1 l=80

* ---------------------------------------------------------------- leg VLOB
* Replica: XRLB, a W/5 copy of the bottom switch (lvt 32/0.5 at 3 uA = 15 uA in 160/0.5);
* top-up XPBLB 6.31/8 of PB (0.64 uA); R_OLB 283.84 squares (93 kohm) -> SLB about 0.35 V.
XPVLB GLB PV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22.9 l=8 ad=6.641 as=6.641 pd=46.38 ps=46.38
XRLB  GLB GLB SLB VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XPBLB SLB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.31 l=8 ad=1.83 as=1.83 pd=13.2 ps=13.2
XROLB SLB VSS VSS    sky130_fd_pr__res_high_po w=1 l=283.84
* Buffer: as leg VGM.
XTLB  TLB NB VSS VSS   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XALB  MLB VLOB TLB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBLB  OLB GLB TLB VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMLB MLB MLB VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOLB OLB MLB VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSLB VLOB OLB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSKLB VLOB NB VSS VSS  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCCLB OLB ZLB sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRZLB ZLB VLOB VSS     sky130_fd_pr__res_high_po w=1 l=80

* ---------------------------------------------------------------- leg VLOT
* Replica: XRLT, a W/5 copy of the top switch (nfet_01v8 22.4/1 at 3 uA = 15 uA in
* 112/1); top-up XPBLT 6.26/8 of PB (0.56 uA); R_OLT 505.48 squares (165 kohm) ->
* SLT about 0.62 V, the top switches' common-source level at a crossing.
XPVLT GLT PV VDD VDD    sky130_fd_pr__pfet_01v8_lvt w=22.9 l=8 ad=6.641 as=6.641 pd=46.38 ps=46.38
XRLT  GLT GLT SLT VSS   sky130_fd_pr__nfet_01v8 w=22.4 l=1 ad=6.496 as=6.496 pd=45.38 ps=45.38
XPBLT SLT PB VDD VDD    sky130_fd_pr__pfet_01v8_lvt w=6.26 l=8 ad=1.815 as=1.815 pd=13.1 ps=13.1
XROLT SLT VSS VSS       sky130_fd_pr__res_high_po w=1 l=505.48
* Buffer: as leg VGM. At ss, -10 C, 1.62 V the tail node is 0.53 V and the mirror and
* output nodes 0.85 and 0.83 V: the pair keeps 0.3 V of V_DS, the pass 0.35 V of V_SD.
XTLT  TLT NB VSS VSS   sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XALT  MLT VLOT TLT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBLT  OLT GLT TLT VSS  sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMMLT MLT MLT VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOLT OLT MLT VDD VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPSLT VLOT OLT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSKLT VLOT NB VSS VSS  sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCCLT OLT ZLT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XRZLT ZLT VLOT VSS     sky130_fd_pr__res_high_po w=1 l=80

* ---------------------------------------------------------------- VCMREF
* Output CM reference: the same current mix as the offset nodes (3.0 uA from PV,
* 0.56 uA from PB: the mix that holds I*R flat over the corners) into 953.9 squares
* (310 kohm), 1.17 V: the top switches' crossing level SLT (0.62 V) plus 0.55 V, the
* centre of the outputs' window at ss, -10 C, 1.62 V (from X at an LO peak plus the
* top switch's V_DS to VDD less the bleed's V_SD). Ground-referenced, as X is; it
* drives one gate of the CMFB OTA only.
XPVCM VCMREF PV VDD VDD sky130_fd_pr__pfet_01v8_lvt w=22.9 l=8 ad=6.641 as=6.641 pd=46.38 ps=46.38
XPBCM VCMREF PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.26 l=8 ad=1.815 as=1.815 pd=13.1 ps=13.1
XRCM  VCMREF VSS VSS    sky130_fd_pr__res_high_po w=1 l=953.9

.ends rkz_bias
