* lolev: stability of the LO drivers' level regulators (rkz_lolev), feedback
* amplifiers each. benches/lolev.py breaks each regulator's loop at the gate of its
* OTA's feedback-side input (a test source Vbrk_<node> in series, the gate drawing no
* current) in a copy of the listed rkz_lolev; an .ac with that source at AC 1 gives
* T = -V(node) / V(gate). The drivers are idle (D held low, DN high) at their standing
* loads, their lines on the quad's gate capacitance (about 1.5 pF bottom, 2 pF top).
* No logic: one process makes the .op and the four .ac runs.
.include $ROOT/cells/rkz_bias.sp
.include $ROOT/cells/rkz_lolev.sp
.include $ROOT/cells/rkz_lodrv_b.sp
.include $ROOT/cells/rkz_lodrv_t.sp
Vdd vdd 0 {vdd}
Vd  d  0 0
Vdn dn 0 {vdd}
xbias vdd 0 nb vgm vlob vlot vcmref rkz_bias
xlev vdd 0 nb vlob vlot vlobh vlobl vloth vlotl rkz_lolev
xdrvb vdd 0 nb d dn vlobh vlobl loip loin rkz_lodrv_b
xdrvt vdd 0 nb d dn vloth vlotl loqp loqn rkz_lodrv_t
Cip loip 0 1.5p
Cin loin 0 1.5p
Cqp loqp 0 2p
Cqn loqn 0 2p
.control
op
print v(vlob) v(vlot) v(vlobh) v(vlobl) v(vloth) v(vlotl) > lolev_op.txt
foreach n fbh fbl fth ftl
  alter @v.xlev.vbrk_{$n}[acmag] = 1
  ac dec 40 100 1g
  let t = -v(xlev.{$n}) / v(xlev.brk_{$n})
  wrdata lolev_{$n}.dat real(t) imag(t)
  alter @v.xlev.vbrk_{$n}[acmag] = 0
  destroy $curplot
end
.endc
.end
