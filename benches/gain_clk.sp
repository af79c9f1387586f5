* gain_clk: conversion gain of the clocked channel, carrier 101 kHz to the 1 kHz IF,
* its supply current, and the LO lines at the switch gates. The excitation driver runs
* at 101 kHz (50 uA peak), free of CREF; CLK at 400 kHz from 0.5 us, RSTN released at
* 2 us; 1.1 ms, read over 0.1..1.1 ms: one period of the IF, 50 of the LO and 101 of
* the carrier (design notes, note 47).
* Post: benches/gain_clk.py.
.include $ROOT/benches/board.sp
.include $ROOT/benches/board_clk.sp
.include $ROOT/benches/rkz_lo.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod_clk.sp
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn clk rstn cref outp outn rakzdemod_clk
xb inp inn outp outn clk rstn cref rkz_board_clk exc_a=50u exc_f=101k
.option method=gear
.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(cref)
* times to 15 digits: the logic's events bring steps of a few fs
set numdgt=15
tran 25n 1.1m 0 75n
let idd = -i(vdd)
wrdata gain_clk.dat v(inp) v(inn) v(outp) v(outn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(cref)
.endc
.end
