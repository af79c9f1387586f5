* noise: input-referred noise, 1 Hz to 1 kHz. An ESTIMATE from .noise at frozen LO states:
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* switching channel's noise is not simulated; this deck gives the pieces the estimate in
* benches/noise.py is made of (method there).
*
* Both LO pairs are held static by DC drive through the board's 1 kohm at V(VLOx) +/- A_LO
* (design review, R1), with V(VLOB) and V(VLOT) read from the run's own operating point.
* Frozen states K = 0, 1, 2: (LOI, LOQ) = (+1,+1), (+1,-1), (-1,+1), each with:
*   .op     bias levels, supply current and the held pins (the bias-alive check)   op_sK.dat
*   .ac     A_frozen(f) = v(outp,outn)/v(inp,inn) from a differential test current at
*           the pins, 1 Hz to 1 kHz and 99/100/101 kHz (real and imaginary parts) acl_sK, ach_sK
*   .noise  v(outp,outn), 1 Hz to 1 kHz and 99/100/101 kHz, every device's contribution
*           (pts_per_summary = 1), all vectors of the density plot with their names    nl_sK, nh_sK
* Top-layer crossing sweep (the switches' flicker through the LO transitions): LOI held at
* +1, LOQ held at 21 differential levels from -0.3 to +0.3 V (0.4 V is the LO peak):
*   .op and .noise 1 Hz to 1 kHz                                        opx_K.dat, nx_K.dat
* Excitation off. Sparse solver: KLU does not run .noise.
.include $ROOT/benches/board.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod.sp
* LO hold levels (first guesses; the first .op reads the real ones) and the held state
.param lidc=0.86 lqdc=1.12 lis=1 lqs=1
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn loip loin loqp loqn outp outn rakzdemod
xb inp inn loip loin loqp loqn outp outn rkz_board exc_a=0
+ loi_hold=1 loq_hold=1 loi_dc={lidc} loq_dc={lqdc} loi_sgn={lis} loq_sgn={lqs}
* differential test current at the pins: the .ac stimulus and .noise's input source. The
* gain is the ratio to v(inp,inn), so its size and the board's impedance drop out; an
* ideal current source adds no noise.
Iin inn inp dc 0 ac 1
.control
option sparse
* held signs of the frozen states s0, s1, s2, and the crossing sweep's LOQ levels
* (in units of the board's loq_sgn: differential = 2 * 0.2 V * loq_sgn)
let sgi = vector(3)
let sgq = vector(3)
let sgi[0] = 1
let sgq[0] = 1
let sgi[1] = 1
let sgq[1] = -1
let sgi[2] = -1
let sgq[2] = 1
let xq = vector(21)
let xq[0] = -0.75
let xq[1] = -0.625
let xq[20] = 0.75
let xq[19] = 0.625
foreach k 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  let xq[$k] = ($k - 10) * 0.0625
end

* the levels the LO pins are held at: V(VLOB), V(VLOT) from this run's operating point
op
let lob = v(xdut.vlob)
let lot = v(xdut.vlot)
alterparam lidc = $&lob
alterparam lqdc = $&lot

foreach k 0 1 2
  let si = sgi[$k]
  let sq = sgq[$k]
  alterparam lis = $&si
  alterparam lqs = $&sq
  reset
  op
  let lev = vector(11)
  let lev[0] = v(xdut.nb)
  let lev[1] = v(xdut.vgm)
  let lev[2] = v(xdut.vlob)
  let lev[3] = v(xdut.vlot)
  let lev[4] = v(xdut.vcmref)
  let lev[5] = v(xdut.pg)
  let lev[6] = -i(vdd)
  let lev[7] = (v(loip) + v(loin)) / 2
  let lev[8] = (v(loqp) + v(loqn)) / 2
  let lev[9] = v(loip) - v(loin)
  let lev[10] = v(loqp) - v(loqn)
  let idx = vector(11) + 1
  setscale idx
  wrdata op_s{$k}.dat lev
  ac dec 10 1 1k
  let ar = real((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let ai = imag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  wrdata acl_s{$k}.dat ar ai
  ac lin 3 99k 101k
  let ar = real((v(outp) - v(outn)) / (v(inp) - v(inn)))
  let ai = imag((v(outp) - v(outn)) / (v(inp) - v(inn)))
  wrdata ach_s{$k}.dat ar ai
  set wr_vecnames
  noise v(outp,outn) Iin dec 10 1 1k 1
  setplot previous
  wrdata nl_s{$k}.dat all
  noise v(outp,outn) Iin lin 3 99k 101k 1
  setplot previous
  wrdata nh_s{$k}.dat all
  unset wr_vecnames
end

* top-layer crossing sweep, LOI held at +1
alterparam lis = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let sq = xq[$k]
  alterparam lqs = $&sq
  reset
  op
  let lev = vector(11)
  let lev[0] = v(xdut.nb)
  let lev[1] = v(xdut.vgm)
  let lev[2] = v(xdut.vlob)
  let lev[3] = v(xdut.vlot)
  let lev[4] = v(xdut.vcmref)
  let lev[5] = v(xdut.pg)
  let lev[6] = -i(vdd)
  let lev[7] = (v(loip) + v(loin)) / 2
  let lev[8] = (v(loqp) + v(loqn)) / 2
  let lev[9] = v(loip) - v(loin)
  let lev[10] = v(loqp) - v(loqn)
  let idx = vector(11) + 1
  setscale idx
  wrdata opx_{$k}.dat lev
  set wr_vecnames
  noise v(outp,outn) Iin dec 10 1 1k 1
  setplot previous
  wrdata nx_{$k}.dat all
  unset wr_vecnames
end
.endc
.end
