* demod: the main function on transistors. A synchronous 100 kHz excitation
* (50 uA peak) crosses the tissue; R_e steps from 60 to 61 ohm between two runs.
* The post script takes the step of the output DC over the signed in-phase step of
* V(INP) - V(INN), projected on the fundamental of sgn(LOI)*sgn(LOQ) from the LO
* pins of the same runs (design review R3).
* Each run is 0.75 ms, read over 0.25..0.75 ms: 25 LO periods and 50 periods of
* the 100 kHz carrier, so the commutation products and the carrier average out.
* Long enough: the IF pole (about 13 kHz differential, 12 us) and the CMFB loop
* (crossover near 300 kHz) settle in tens of us, the bias in 3 us; the pins' slow
* DC settling (electrode network, ms) starts alike in both runs and cancels in the
* step. This deck gave 10.2455 V/V against 10.2453 V/V from 2.5 ms runs read over
* 0.5..2.5 ms (2e-5 relative; on those runs, windows starting at 0.1 to 1.5 ms
* all lie within 8e-5 of it); tt, extracted core, 2026-12-22.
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
tran 25n 0.75m 0 75n
let idd = -i(vdd)
wrdata demod60.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
alterparam re_t=61
reset
tran 25n 0.75m 0 75n
let idd = -i(vdd)
wrdata demod61.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
.endc
.end
