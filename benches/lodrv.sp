* lodrv: the LO drivers and their levels in the clocked channel
* The channel is cells/rakzdemod_clk.sp's netlist wired again below (rkz_lodrv_chan,
* kept equal to it by tests/test_netlists.py) with its own supply pins for the level
* block and each driver, and an ammeter in each H level line, so that the post script
* can take a driver's supply current (its VDD pin and its H level) and the level
* block's (its VDD pin less what the drivers draw through their H levels).
* Board as the clocked benches': CLK 400 kHz from 0.5 us, RSTN released at 2 us, the
* excitation at 100 kHz. The record runs 5 LO periods after 20 us of start-up.
* Post: benches/lodrv.py.
.include $ROOT/benches/board.sp
.include $ROOT/benches/board_clk.sp
.include $ROOT/benches/rkz_lo.sp
.include $ROOT/cells/rkz_core.sp

.subckt rkz_lodrv_chan VDD VSS INP INN CLK RSTN CREF OUTP OUTN VDD_LEV VDD_DRVB VDD_DRVT
xlo   VDD VSS CLK RSTN PH0 PH1 PH2 PH3 PHN0 PHN1 PHN2 PHN3 CREF rkz_lo
xbias VDD VSS NB VGM VLOB VLOT VCMREF                 rkz_bias
xlev  VDD_LEV VSS NB VLOB VLOT VLOBH VLOBL VLOTH VLOTL rkz_lolev
xdrvb VDD_DRVB VSS NB PH0 PHN0 VLOBH_D VLOBL LOIP LOIN rkz_lodrv_b
xdrvt VDD_DRVT VSS NB PH2 PHN2 VLOTH_D VLOTL LOQP LOQN rkz_lodrv_t
xin   INP INN VGM VSS                                 rkz_inbias
xcore VDD VSS INP INN LOIP LOIN LOQP LOQN OP ON PG VCMS NB rkz_core
xcmfb VDD VSS VCMS VCMREF PG NB OP ON                 rkz_cmfb
xifc  OP ON                                           rkz_ifcap
xbufp VDD VSS OP OUTP NB                              rkz_buf
xbufn VDD VSS ON OUTN NB                              rkz_buf
Cw_inp INP VSS 30f
Cw_inn INN VSS 30f
Cw_loip LOIP VSS 20f
Cw_loin LOIN VSS 20f
Cw_loqp LOQP VSS 20f
Cw_loqn LOQN VSS 20f
Cw_op OP VSS 20f
Cw_on ON VSS 20f
Cw_pg PG VSS 10f
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f
Cw_nb NB VSS 70f
* ammeters: the H level currents into each driver
Vmbh VLOBH VLOBH_D 0
Vmth VLOTH VLOTH_D 0
.ends rkz_lodrv_chan

Vdd  vdd  0 {vdd}
Vlev vlev 0 {vdd}
Vdrb vdrb 0 {vdd}
Vdrt vdrt 0 {vdd}
xdut vdd 0 inp inn clk rstn cref outp outn vlev vdrb vdrt rkz_lodrv_chan
xb inp inn outp outn clk rstn cref rkz_board_clk exc_f=100k
.control
save v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) v(xdut.vlobh) v(xdut.vlobl) v(xdut.vloth) v(xdut.vlotl) v(xdut.ph0) v(xdut.ph2) i(vdd) i(vlev) i(vdrb) i(vdrt) i(v.xdut.vmbh) i(v.xdut.vmth) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg)
tran 2n 120u 0 5n
let i_lev = -i(vlev)
let i_drvb = -i(vdrb)
let i_drvt = -i(vdrt)
let i_vhb = i(v.xdut.vmbh)
let i_vht = i(v.xdut.vmth)
let idd = -i(vdd) - i(vlev) - i(vdrb) - i(vdrt)
wrdata lodrv.dat v(xdut.loip) v(xdut.loin) v(xdut.loqp) v(xdut.loqn) v(xdut.vlobh) v(xdut.vlobl) v(xdut.vloth) v(xdut.vlotl) v(xdut.ph0) v(xdut.ph2) i_lev i_drvb i_drvt i_vhb i_vht idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg)
.endc
.end
