* offset: static input-referred offset, excitation off, untrimmed. Under signoff's
* mismatch samples each run is one sample. One transient: LO only until 1.5 ms
* (output DC over 50 LO periods, 0.5..1.5 ms), then the excitation starts at its mean
* at 101 kHz and the same run's 1 kHz-IF gain is read over 2.0..3.0 ms, so each
* sample is referred to the input by its own gain. Post: benches/offset.py.
.include $ROOT/benches/board.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod.sp
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn loip loin loqp loqn outp outn rakzdemod
xb inp inn loip loin loqp loqn outp outn rkz_board exc_a=50u exc_f=101k exc_td=1.5m
.option method=gear reltol=1e-5 vntol=1e-8
.control
save v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
tran 25n 3m 0 75n
let idd = -i(vdd)
wrdata offset.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
.endc
.end
