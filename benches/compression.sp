* compression: input 1 dB compression point at the slow corner (-10 C, 1.62 V).
* A 101 kHz differential generator (10 ohm legs) drives the sensed tissue segment,
* so the pins see it through the electrode network; the excitation is off. One run
* per generator amplitude (peak differential at the generator; the pins get about
* two thirds of it). The post script reads each run's 1 kHz-IF gain, interpolates
* the 1 dB point in the pins' peak differential amplitude against the gain of the
* smallest run (same bench, same corner), and prints the node extremes of the run
* nearest to it (design review R8); the core's inner nets are read by the names
* labelled in its top cell.
* Amplitudes: 10 mV, the small-signal reference (under 0.01 dB of compression by
* the square-law trend of the pins' 6.9 and 27.6 mV), then 80 to 140 mV in 20 mV
* steps (pins 55 to 97 mV): consecutive points 14 mV apart at the pins bracket the
* 1 dB point at ss (62.4 mV, between 80 and 100) and at each 1.62 V crossing (55.5
* to 87.1 mV). The post script refuses a 1 dB point under the second amplitude, so
* no interpolation spans the small-signal run. A straight line over a 14 mV gap
* reads the point about 0.5 mV low at ss (a cubic through four points of an
* earlier eight-amplitude sweep, 27.6 to 82.7 mV at the pins, puts it near
* 62.9 mV): conservative.
* Each run is 1.25 ms, read over 0.25..1.25 ms: one period of the 1 kHz IF, 101 of
* the carrier, 50 of the LO, so every product of the carrier and the LO (whole
* kHz) is orthogonal to the IF bin. Long enough: the IF pole (about 13 kHz
* differential, 12 us) and the CMFB loop (crossover near 300 kHz) settle in tens
* of us, and the generator starts at its mean, so the pins' 1 nF couplings into
* 1 Mohm (1 ms) take no charge step. On 2.5 ms runs at ss (extracted core), a
* window from 0.15 ms gave the 0.5..2.5 ms figure within 1e-6, one from 0.1 ms
* within 5e-5: 0.25 ms keeps a margin. This deck gave 62.3761 mV against the
* 2.5 ms runs' 62.3760 mV (ss, extracted core, 2026-12-22).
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
* generator amplitudes (V peak differential), one run each: comp0.dat .. comp4.dat
let amps = vector(5)
let amps[0] = 10m
let amps[1] = 80m
let amps[2] = 100m
let amps[3] = 120m
let amps[4] = 140m
save v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcmfb.t)
foreach k 0 1 2 3 4
  let a = amps[$k]
  alterparam ga = $&a
  reset
  tran 25n 1.25m 0 75n
  let idd = -i(vdd)
  wrdata comp{$k}.dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on) v(xdut.xcore.sp) v(xdut.xcore.sn) v(xdut.xcore.idp) v(xdut.xcore.idn) v(xdut.xcore.x) v(xdut.xcore.y) v(xdut.xcmfb.t)
  destroy $curplot
end
.endc
.end
