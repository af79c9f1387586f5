* linearity_ss: the gain bench's conversion gain (101 kHz carrier at the pins to the
* 1 kHz IF at the buffered outputs, 2 ms record after 0.5 ms of settling) with the
* board's differential generator (10 ohm legs at the sensed segment) in place of the
* excitation, as the compression bench drives the pins; one generator amplitude a
* run. The amplitude (V peak differential at the generator; the pins get about
* two thirds of it) has no default here: it comes from the run, e.g.
*   signoff sim tools/longrec/longrec.toml linearity --corner ss --at ga=29m,58m
* The transistor points beside the model's linearity curve (tools/longrec/longrec.py
* linearity). Post: tools/longrec/linearity_post.py.
.include $ROOT/benches/board.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod.sp
* the blocks around the core: signoff supplies them where its configuration lists
* them (signoff/rakzdemod.toml, which tools/longrec/longrec.toml includes) and drops
* these copies
.include $ROOT/cells/rkz_bias.sp
.include $ROOT/cells/rkz_pinbias.sp
.include $ROOT/cells/rkz_cmfb.sp
.include $ROOT/cells/rkz_ifcap.sp
.include $ROOT/cells/rkz_buf.sp
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn loip loin loqp loqn outp outn rakzdemod
xb inp inn loip loin loqp loqn outp outn rkz_board exc_a=0 gen_a={ga} gen_f=101k
.option method=gear
.control
save v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata lin.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
.endc
.end
