* leak: self-mixing input-referred offset, this channel against its Gilbert variant.
* Excitation off; 0.5 pF from LOIP (then from LOQP) onto INP. The Gilbert variant
* is the same channel with LOI at 100 kHz and the LOQ pair held static by DC drive
* through its 1 kohm at VLOT +/- A_LO read from this run's own operating point
* (design review R1), so both modes carry equal current by construction.
* Runs, each 2.5 ms, record 0.5..2.5 ms (whole periods of 50, 100 and 101 kHz and 1 kHz):
*   s_gain  channel, excitation at 101 kHz, no leak: its 1 kHz-IF gain
*   s_floor channel, no excitation, no leak: the bench's numerical floor
*   s_loi   channel, 0.5 pF from LOIP
*   s_loq   channel, 0.5 pF from LOQP
*   g_gain, g_floor, g_loi: the same for the Gilbert variant (a leak from the held
*           LOQP carries no LO, so LOIP is its worst case)
* Post: benches/leak.py (review R1, R10).
.include $ROOT/benches/board.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod.sp
.param exa=0 cci=0 ccq=0 lif=50k lqh=0 lqdc=0
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn loip loin loqp loqn outp outn rakzdemod
xb inp inn loip loin loqp loqn outp outn rkz_board exc_a={exa} exc_f=101k
+ loi_f={lif} loq_hold={lqh} loq_dc={lqdc} cc_loi={cci} cc_loq={ccq}
.option method=gear reltol=1e-5 vntol=1e-8
.control
save v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
op
let vlot_op = v(xdut.vlot)
echo "vlot_op_v = $&vlot_op"
set vlot_v = $&vlot_op
destroy all
* run s_gain
alterparam exa=50u
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata leak_s_gain.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
destroy all
* run s_floor
alterparam exa=0
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata leak_s_floor.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
destroy all
* run s_loi
alterparam cci=0.5p
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata leak_s_loi.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
destroy all
* run s_loq
alterparam cci=0
alterparam ccq=0.5p
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata leak_s_loq.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
destroy all
* run g_gain
alterparam ccq=0
alterparam exa=50u
alterparam lif=100k
alterparam lqh=1
alterparam lqdc=$vlot_v
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata leak_g_gain.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
destroy all
* run g_floor
alterparam exa=0
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata leak_g_floor.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
destroy all
* run g_loi
alterparam cci=0.5p
reset
tran 25n 2.5m 0 75n
let idd = -i(vdd)
wrdata leak_g_loi.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
destroy all
.endc
.end
