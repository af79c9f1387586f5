* demod: the main function on transistors. A synchronous 100 kHz excitation
* (50 uA peak) crosses the tissue; R_e steps from 60 to 61 ohm between two runs.
* The post script takes the step of the output DC (over 100 LO periods) over the
* signed in-phase step of V(INP) - V(INN), projected on the fundamental of
* sgn(LOI)*sgn(LOQ) from the LO pins of the same runs (design review R3).
* Post: benches/demod.py.
.include $ROOT/benches/board.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod.sp
.param re_t=60
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn loip loin loqp loqn outp outn rakzdemod
xb inp inn loip loin loqp loqn outp outn rkz_board exc_a=50u exc_f=100k re={re_t}
.option method=gear reltol=1e-5 vntol=1e-8
.control
save v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata demod60.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
alterparam re_t=61
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata demod61.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
.endc
.end
