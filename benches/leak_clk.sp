* leak_clk: self-mixing of the clocked channel against its clocked Gilbert variant.
* One run of the set that benches/leak_clk.py makes (each run a process of its own:
* the logic runs in Icarus once a process); the Gilbert variant's runs read
* benches/rkz_lo_gilbert.sp in place of benches/rkz_lo.sp. Excitation exa at 101 kHz
* (the gain runs) or off; 0.5 pF from the on-chip LOIP line (cci) or LOQP line (ccq)
* onto INP. reltol 1e-5 for the DC runs (their microvolts), the default 1e-3 for the
* gain runs, as the gain bench runs (design notes, note 47).
.include $ROOT/benches/board.sp
.include $ROOT/benches/board_clk.sp
.include $ROOT/benches/rkz_lo.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod_clk.sp
.param exa=0 cci=0 ccq=0 stop=0.25m step=25n smax=75n rtol=1e-5
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn clk rstn cref outp outn rakzdemod_clk
xb inp inn outp outn clk rstn cref rkz_board_clk exc_a={exa} exc_f=101k
* leak from the on-chip lines (a node inside the channel, reached by its name)
Clki xdut.loip inp {max(cci, 1e-21)}
Clkq xdut.loqp inp {max(ccq, 1e-21)}
.option method=trap reltol={rtol} vntol=1e-8
.tran {step} {stop} 0 {smax}
.control
save v(inp) v(inn) v(outp) v(outn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
run
* times to 15 digits: the logic's events bring steps of a few fs
set numdgt=15
let idd = -i(vdd)
wrdata leak.dat v(inp) v(inn) v(outp) v(outn) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
.endc
.end
