* share: the bleeds' share of each side's current, at the operating point, on the
* schematic (it reads the bleed and load devices inside the core, so it runs with
* --schematic: `make share`). Excitation off, LO running from its generators; the
* .op takes the LO pins at their DC (the crossing state), which carries the same
* DC current as any state. Prints bleed_share_pct (the P bleed's current over its
* side's sink current, which R_L and the bleed carry between them: R_CM carries none
* at DC; the N side is the mirror image), the currents and OP.
* Used by the README's block table (design review R16); no row reads it.
.include $ROOT/benches/board.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod.sp
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn loip loin loqp loqn outp outn rakzdemod
xb inp inn loip loin loqp loqn outp outn rkz_board exc_a=0
.control
op
let ib = abs(@m.xdut.xcore.xload.xmbp.msky130_fd_pr__pfet_01v8_lvt[id])
let isink = abs(@m.xdut.xcore.xgm.xm3.msky130_fd_pr__nfet_01v8[id])
let irl = isink - ib
let bleed_share_pct = 100 * ib / isink
let bleed_ua = ib * 1e6
let rl_ua = irl * 1e6
let side_ua = isink * 1e6
let vop = v(xdut.op)
echo "bleed_share_pct = $&bleed_share_pct"
echo "bleed_ua = $&bleed_ua"
echo "rl_ua = $&rl_ua"
echo "side_ua = $&side_ua"
echo "op_v = $&vop"
.endc
.end
