* compression: input 1 dB compression point at the slow corner (-10 C, 1.62 V).
* A 101 kHz differential generator (10 ohm legs) drives the sensed tissue segment,
* so the pins see it through the electrode network; the excitation is off. One run
* per generator amplitude (peak differential at the generator; the pins get about
* two thirds of it), each 2.5 ms with the gain read over 0.5..2.5 ms. The post
* script interpolates the 1 dB point in the pins' peak differential amplitude and
* prints the node extremes of the run nearest to it (design review R8); the core's
* inner nets are read by the names labelled in its top cell.
* Post: benches/compression.py.
.include $ROOT/benches/board.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod.sp
.param ga=10m
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn loip loin loqp loqn outp outn rakzdemod
xb inp inn loip loin loqp loqn outp outn rkz_board exc_a=0 gen_a={ga} gen_f=101k
.option method=gear reltol=1e-4
.control
* generator amplitudes (V peak differential), one run each: comp0.dat .. comp7.dat
let amps = vector(8)
let amps[0] = 10m
let amps[1] = 40m
let amps[2] = 80m
let amps[3] = 100m
let amps[4] = 120m
let amps[5] = 140m
let amps[6] = 170m
let amps[7] = 200m
save v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcmfb.t)
foreach k 0 1 2 3 4 5 6 7
  let a = amps[$k]
  alterparam ga = $&a
  reset
  tran 25n 2.5m 0 75n
  let idd = -i(vdd)
  wrdata comp{$k}.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcmfb.t)
  destroy $curplot
end
.endc
.end
