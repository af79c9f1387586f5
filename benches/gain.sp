* gain: conversion gain, carrier 101 kHz to the 1 kHz IF, and supply current.
* The excitation driver runs at 101 kHz (50 uA peak, about 2 mV at the pins), the
* LO at 50 kHz; a 2 ms record after 0.5 ms of settling holds 2 periods of the IF,
* 100 of the LO and 202 of the carrier (coherent). Post: benches/gain.py.
.include $ROOT/benches/board.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod.sp
* the blocks around the core: signoff supplies them where its configuration lists
* them (signoff/rakzdemod.toml) and drops these copies; the core's own configuration
* (signoff/core.toml) lists the drawn core alone, and these hold the rest
.include $ROOT/cells/rkz_bias.sp
.include $ROOT/cells/rkz_pinbias.sp
.include $ROOT/cells/rkz_cmfb.sp
.include $ROOT/cells/rkz_ifcap.sp
.include $ROOT/cells/rkz_buf.sp
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn loip loin loqp loqn outp outn rakzdemod
xb inp inn loip loin loqp loqn outp outn rkz_board exc_a=50u exc_f=101k
.option method=gear
.control
save v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata gain.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
.endc
.end
