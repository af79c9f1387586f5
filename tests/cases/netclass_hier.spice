* The cells of bench noise
* rkz_bias (not in the core)
.subckt rkz_bias VDD VSS NB
Vref r0 VSS 0.5
XN1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1
.ends rkz_bias

* rkz_core
.subckt rkz_core VDD VSS INP INN LOIP LOIN LOQP LOQN OP ON PG VCMS NB
xgm   INP INN IDP IDN NB VSS SP SN           rkz_gm
XQuad IDP IDN LOIP LOIN LOQP LOQN OP ON VSS X Y rkz_quad
xload VDD OP ON PG VCMS                      rkz_load
.ends rkz_core

.subckt rkz_gm INP INN IDP IDN NB VSS SP SN
.param lsink=1
XM1  IDP INP SP  VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ; a pair half
XM2  IDN INN SN  VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5
XRD  SP  SN  VSS sky130_fd_pr__res_high_po_1p41 l=13
XM3  SP  NB  T3 VSS sky130_fd_pr__nfet_01v8 w=15 l={lsink}
XM3C T3  NB  VSS VSS sky130_fd_pr__nfet_01v8 w=15 l={lsink * 1}
XM4  SN  NB  VSS VSS
+ sky130_fd_pr__nfet_01v8 w = 15 l=1
.ends rkz_gm

.subckt rkz_quad IDP IDN LOIP LOIN LOQP LOQN OP ON VSS X Y
XMB1 X   LOIP IDP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
XMB2 Y   LOIN IDP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
XMB3 Y   LOIP IDN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
XMB4 X   LOIN IDN VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5
XMT1 ON  LOQP X   VSS sky130_fd_pr__nfet_01v8 w=28 l=1
XMT2 OP  LOQN X   VSS sky130_fd_pr__nfet_01v8 w=28 l=1
XMT3 OP  LOQP Y   VSS sky130_fd_pr__nfet_01v8 w=28 l=1
XMT4 ON  LOQN Y   VSS sky130_fd_pr__nfet_01v8 w=28 l=1  $ the top layer
.ends rkz_quad

.subckt rkz_load VDD OP ON PG VCMS
XRLP VDD OP  VDD sky130_fd_pr__res_high_po_1p41 l=372
XRLN VDD ON  VDD sky130_fd_pr__res_high_po_1p41 l=372
XMBP OP  PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=8
XMBN ON  PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=8
XCFP OP  VCMS sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XCFN ON  VCMS sky130_fd_pr__cap_mim_m3_1 w=20 l=25
.ends rkz_load
