* leak: self-mixing input-referred offset, this channel against its Gilbert variant.
* Excitation off; 0.5 pF from LOIP (then from LOQP) onto INP. The Gilbert variant
* is the same channel with LOI at 100 kHz and the LOQ pair held static by DC drive
* through its 1 kohm at VLOT +/- A_LO read from this run's own operating point
* (design review R1), so both modes carry equal current by construction.
* Runs, each 2.5 ms, record 0.5..2.5 ms (whole periods of 50, 100 and 101 kHz and 1 kHz):
*   s_gain   channel, excitation at 101 kHz, no leak: its 1 kHz-IF gain
*   s_floor  channel, no excitation, no leak: the DC that each leak run is taken against
*   s_floor2 the same with another time step: the bench's repeatability (its floor),
*            a difference of two runs of one sample, which no static offset enters
*   s_loi    channel, 0.5 pF from LOIP
*   s_loq    channel, 0.5 pF from LOQP
*   g_gain, g_floor, g_floor2, g_loi: the same for the Gilbert variant (a leak from the
*            held LOQP carries no LO, so LOIP is its worst case)
* Under mismatch every run of a sample keeps that sample's draw.
* Post: benches/leak.py (review R1, R10, R11).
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
op
let vlot_op = v(xdut.vlot)
echo "vlot_op_v = $&vlot_op"
alterparam lqdc = $&vlot_op
destroy $curplot
* one column a run: name, excitation, leak from LOIP, leak from LOQP, LOI frequency,
* LOQ held, time step and largest step
set run  = ( s_gain s_floor s_floor2 s_loi s_loq g_gain g_floor g_floor2 g_loi )
set exa  = ( 50u    0       0        0     0     50u    0       0        0     )
set cci  = ( 0      0       0        0.5p  0     0      0       0        0.5p  )
set ccq  = ( 0      0       0        0     0.5p  0      0       0        0     )
set lif  = ( 50k    50k     50k      50k   50k   100k   100k    100k     100k  )
set lqh  = ( 0      0       0        0     0     1      1       1        1     )
set step = ( 25n    25n     20n      25n   25n   25n    25n     20n      25n   )
set smax = ( 75n    75n     60n      75n   75n   75n    75n     60n      75n   )
save v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
foreach k 1 2 3 4 5 6 7 8 9
  alterparam exa = $exa[$k]
  alterparam cci = $cci[$k]
  alterparam ccq = $ccq[$k]
  alterparam lif = $lif[$k]
  alterparam lqh = $lqh[$k]
  reset
  tran $step[$k] 2.5m 0 $smax[$k]
  let idd = -i(vdd)
  wrdata leak_$run[$k].dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
  destroy $curplot
end
.endc
.end
