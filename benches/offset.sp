* offset: static input-referred offset, excitation off, untrimmed. Under signoff's
* mismatch samples each run is one sample. One 0.4 ms transient: LO only until
* 0.2 ms (output DC over 5 LO periods, 0.1..0.2 ms: the bias starts in 3 us and the
* IF pole's 12 us time constant has run 8 times), then the synchronous 100 kHz
* excitation from its mean (exc_td a whole number of its periods, so it stays in
* phase with sgn(LOI)*sgn(LOQ)); the same run's demodulation gain is the step of the
* output DC (0.3..0.4 ms, 5 LO periods from 8 time constants after the start) over
* the step of the signed in-phase input, as the demod bench reads it, so each
* sample is referred to the input by its own gain. Post: benches/offset.py.
.include $ROOT/benches/board.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod.sp
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn loip loin loqp loqn outp outn rakzdemod
xb inp inn loip loin loqp loqn outp outn rkz_board exc_a=50u exc_f=100k exc_td=0.2m
.option method=gear reltol=1e-5 vntol=1e-8
.control
save v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
tran 25n 0.4m 0 75n
let idd = -i(vdd)
wrdata offset.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
.endc
.end
