* rkz_quad: two-layer stacked switching quad (the sub-harmonic technique).
* Bottom layer on LOI (0/180 deg, 50 kHz) commutates the gm currents onto X/Y;
* top layer on LOQ (90/270 deg) commutates X/Y onto the outputs. The output current
* is i_d * sgn(LOI) * sgn(LOQ): a 100 kHz commutation made from a 50 kHz LO, so LO
* leaking onto an input mixes to 50 and 150 kHz, not to DC.
* Polarity (architecture): with LOIP and LOQP high, IDP goes to ON, so a positive
* in-phase carrier (INP - INN with the fundamental of sgn(LOI)*sgn(LOQ)) lowers ON
* and gives a positive OUTP - OUTN step.
* Levels: IDP/IDN about 0.35 V at a bottom crossing (VLOB - V_GS), X/Y about 0.62 V
* at a top crossing (VLOT - V_GS); each on switch keeps V_DS >= 0.1 V at the other
* layer's LO peak, when the two layers are 90 deg apart (the worst pairing is built in).
* X and Y (bottom drains, top sources) are ports so that the core's top level names
* them as its drawing labels them; the benches read them (nothing else connects there).
.subckt rkz_quad IDP IDN LOIP LOIN LOQP LOQN OP ON VSS X Y
* bottom layer: nfet_01v8_lvt, W/L = 320, weak inversion at 15 uA, so V_GS stays near
* 0.5 V and the 0.4 V differential LO steers the pair within about +/-70 mV
XMB1 X   LOIP IDP VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMB2 Y   LOIN IDP VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMB3 Y   LOIP IDN VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMB4 X   LOIN IDN VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
* top layer: nfet_01v8, not lvt (a departure from the plan, see the design notes): while
* a top pair crosses, its drains see the IF voltage, and the lvt device's drain-induced
* barrier lowering in weak inversion turned that into a 1.2-1.5 uS output conductance
* (10 % of the gain, in this mode only); nfet_01v8 halves it. L = 1 for the same reason;
* W/L = 112 keeps the pair in weak inversion. 112 um^2 each (design review R7: the top
* layer commutates the 30 uA bias, so its pair mismatch reaches the input x0.29).
* Its V_GS is about 0.12 V above an lvt's: VLOT is made from a replica of this device.
XMT1 ON  LOQP X   VSS sky130_fd_pr__nfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=224.58 ps=224.58
XMT2 OP  LOQN X   VSS sky130_fd_pr__nfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=224.58 ps=224.58
XMT3 OP  LOQP Y   VSS sky130_fd_pr__nfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=224.58 ps=224.58
XMT4 ON  LOQN Y   VSS sky130_fd_pr__nfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=224.58 ps=224.58
.ends rkz_quad
