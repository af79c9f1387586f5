* rkz_gm: source-degenerated NMOS differential transconductor.
* Input pair at VGM (about 0.84 V at tt), sources at about 0.22 V: the sinks' headroom.
* Gm = gm/(1 + gm*R_DEG/2) with gm/I about 20 at 30 uA (gm about 0.61 mS at tt) and
* F = 1 + gm*R_DEG/2 about 1.9, so Gm about 0.33 mS, half set by R_DEG (res_high_po, the
* same material as the load R_L: the resistor corner cancels to first order in Gm*R_L).
* R_DEG sits between the sources and carries no DC: each side has its own sink.
* Input-pair mismatch is commutated to 100 kHz by the quad and leaves no DC offset.
* SP and SN (the pair's sources) are ports so that the core's top level names them
* as its drawing labels them; the benches read them (nothing else connects there).
.subckt rkz_gm INP INN IDP IDN NB VSS SP SN
* input pair: W/L = 96 for gm/I about 20 (moderate inversion) at 30 uA; L = 0.5 keeps
* the gate capacitance low at 100 kHz; 24 um^2 each for low 1/f before commutation
XM1  IDP INP SP  VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2  IDN INN SN  VSS sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
* degeneration: 2.86 kohm = 2*(F-1)/gm (F about 1.9), drawn as two equal units in
* series, one each side of the axis (the drawing's matched units; each unit has its
* own contact heads, 278 ohm, so the schematic holds the same two units);
* w = 1.41 for matching (0.5 % class). 2.86 kohm rather than 3.3 kohm: with the
* wider, shorter bleeds (rkz_load) R_eff fell, and Gm makes the gain up.
XRD1 SP  RM  VSS sky130_fd_pr__res_high_po_1p41 l=4.9
XRD2 RM  SN  VSS sky130_fd_pr__res_high_po_1p41 l=4.9
* sinks: 6 units of NB (unit W=10 L=1 = 5 uA) = 30 uA each; V_DSsat about 0.08 V,
* L = 1 for a 1 Mohm class output resistance
XM3  SP  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM4  SN  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
.ends rkz_gm
