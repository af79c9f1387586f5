* demod_clk: the clocked channel's main function, the excitation timed by CREF.
* One run of the set that benches/demod_clk.py makes (each run a process of its own:
* the logic runs in Icarus once a process). A synchronous 100 kHz excitation (50 uA
* peak) starts at exc_td, a CREF falling edge that a short run without excitation
* found, so its sine is in phase with the commutation; R_e is 60 or 61 ohm; RSTN is
* released at rst_t (two instants one CLK apart). 0.4 ms, read over 0.1..0.4 ms: 15 LO
* and 30 carrier periods (design notes, note 45).
.include $ROOT/benches/board.sp
.include $ROOT/benches/board_clk.sp
.include $ROOT/benches/rkz_lo.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod_clk.sp
.param re_t=60 exa=50u exc_td=0 rst_t=2u stop=0.4m
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn clk rstn cref outp outn rakzdemod_clk
xb inp inn outp outn clk rstn cref rkz_board_clk exc_a={exa} exc_f=100k exc_td={exc_td}
+ re={re_t} rst_t={rst_t}
.option method=gear reltol=1e-5 vntol=1e-8
.tran 25n {stop} 0 75n
.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(cref)
run
* times to 15 digits: the logic's events bring steps of a few fs
set numdgt=15
let idd = -i(vdd)
wrdata demod_clk.dat v(inp) v(inn) v(outp) v(outn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(cref)
.endc
.end
