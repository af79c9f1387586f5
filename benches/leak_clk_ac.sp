* leak_clk_ac: the leak's line at INP per volt on the leaking on-chip line.
* A 1 A AC current into the line, with 0.5 pF from it onto INP, at the line's LO
* frequency: |V(INP) - V(INN)| / |V(line)|, which holds whatever drives the line. The
* LO lines sit at the operating point that benches/rkz_lo_gilbert.sp gives (no logic
* runs in an .ac). Written to leak_ac_s.txt, leak_ac_q.txt and leak_ac_g.txt.
.include $ROOT/benches/board.sp
.include $ROOT/benches/board_clk.sp
.include $ROOT/benches/rkz_lo_gilbert.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod_clk.sp
.param cci=0.5p ccq=0
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn clk rstn cref outp outn rakzdemod_clk
xb inp inn outp outn clk rstn cref rkz_board_clk exc_a=0
Clki xdut.loip inp {max(cci, 1e-21)}
Clkq xdut.loqp inp {max(ccq, 1e-21)}
Iinj 0 xdut.loip DC 0 AC 0
Iinq 0 xdut.loqp DC 0 AC 0
.control
alter @iinj[acmag] = 1
ac lin 1 50k 50k
let inj_loip_per_v = mag((v(inp) - v(inn)) / v(xdut.loip))
print inj_loip_per_v > leak_ac_s.txt
ac lin 1 100k 100k
let inj_gilbert_per_v = mag((v(inp) - v(inn)) / v(xdut.loip))
print inj_gilbert_per_v > leak_ac_g.txt
destroy all
alter @iinj[acmag] = 0
alter @iinq[acmag] = 1
alterparam cci = 0
alterparam ccq = 0.5p
reset
alter @iinj[acmag] = 0
alter @iinq[acmag] = 1
ac lin 1 50k 50k
let inj_loqp_per_v = mag((v(inp) - v(inn)) / v(xdut.loqp))
print inj_loqp_per_v > leak_ac_q.txt
.endc
.end
