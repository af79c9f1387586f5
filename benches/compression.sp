* compression: input 1 dB compression point at the slow corner (-10 C, 1.62 V).
* A 101 kHz differential generator (10 ohm legs) drives the sensed tissue segment,
* so the pins see it through the electrode network; the excitation is off. One run
* per generator amplitude (peak differential at the generator; the pins get about
* two thirds of it), each 2.5 ms with the gain read over 0.5..2.5 ms. The post
* script interpolates the 1 dB point in the pins' peak differential amplitude and
* prints the node extremes of the run nearest to it (design review R8).
* Post: benches/compression.py.
.include $ROOT/benches/board.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod.sp
.param ga=10m
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn loip loin loqp loqn outp outn rakzdemod
xb inp inn loip loin loqp loqn outp outn rkz_board exc_a=0 gen_a={ga} gen_f=101k
.option method=gear reltol=1e-4
.control
save v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn) v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.xquad.x) v(xdut.xcore.xquad.y) v(xdut.xcmfb.t)
alterparam ga=10m
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata comp0.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn) v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.xquad.x) v(xdut.xcore.xquad.y) v(xdut.xcmfb.t)
destroy all
alterparam ga=40m
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata comp1.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn) v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.xquad.x) v(xdut.xcore.xquad.y) v(xdut.xcmfb.t)
destroy all
alterparam ga=80m
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata comp2.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn) v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.xquad.x) v(xdut.xcore.xquad.y) v(xdut.xcmfb.t)
destroy all
alterparam ga=100m
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata comp3.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn) v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.xquad.x) v(xdut.xcore.xquad.y) v(xdut.xcmfb.t)
destroy all
alterparam ga=120m
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata comp4.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn) v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.xquad.x) v(xdut.xcore.xquad.y) v(xdut.xcmfb.t)
destroy all
alterparam ga=140m
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata comp5.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn) v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.xquad.x) v(xdut.xcore.xquad.y) v(xdut.xcmfb.t)
destroy all
alterparam ga=170m
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata comp6.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn) v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.xquad.x) v(xdut.xcore.xquad.y) v(xdut.xcmfb.t)
destroy all
alterparam ga=200m
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata comp7.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(xdut.xcore.xgm.sp) v(xdut.xcore.xgm.sn) v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.xquad.x) v(xdut.xcore.xquad.y) v(xdut.xcmfb.t)
destroy all
.endc
.end
