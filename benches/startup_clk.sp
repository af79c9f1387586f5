* startup_clk: start-up of the clocked channel with the board attached. VDD ramps
* from 0 to {vdd} in 1 us at t = 0 (the operating point has every self-biased loop
* dead); CLK runs from 0.5 us; RSTN is released at 10 us. 80 us: the bias outputs and
* the drivers' levels settle, and the LO lines at the gates run for six LO periods.
* Post: benches/startup_clk.py.
.include $ROOT/benches/board.sp
.include $ROOT/benches/board_clk.sp
.include $ROOT/benches/rkz_lo.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod_clk.sp
.param tramp=1u
Vdd vdd 0 PWL(0 0 {tramp} {vdd})
xdut vdd 0 inp inn clk rstn cref outp outn rakzdemod_clk
xb inp inn outp outn clk rstn cref rkz_board_clk rst_t=10u
.tran 10n 80u 0 20n
.control
save v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.vlobh) v(xdut.vlobl) v(xdut.vloth) v(xdut.vlotl) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) v(clk) v(rstn)
run
* times to 15 digits: the logic's events bring steps of a few fs
set numdgt=15
wrdata startup_clk.dat v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.vlobh) v(xdut.vlobl) v(xdut.vloth) v(xdut.vlotl) v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) v(clk) v(rstn)
.endc
.end
