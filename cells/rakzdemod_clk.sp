* rakzdemod_clk: the clocked I channel. Decks .include rkz_core.sp and this file.
* Pins: VDD VSS, INP INN (sense electrodes, AC-coupled off chip), CLK (400 kHz),
* RSTN (active low), CREF (100 kHz commutation reference for the excitation),
* OUTP OUTN (buffered baseband).
* rkz_lo (rtl/rkz_lo.sv) is the LO logic: a benches' d_cosim wrapper stands for it
* (benches/rkz_lo.sp). LOI = PH0, LOQ = PH2 (90 deg later): the commutation is
* sgn(LOI)*sgn(LOQ) = -sgn(sin 2wt), and CREF = PH0 XOR PH2 is high while it is -1.
* The quad is wired as in the pin mode, so a carrier in phase with the commutation's
* fundamental gives a positive OUTP - OUTN step.
* The capacitors marked "wire" are estimated wire loads as in rakzdemod.sp.
.subckt rakzdemod_clk VDD VSS INP INN CLK RSTN CREF OUTP OUTN
xlo   VDD VSS CLK RSTN PH0 PH1 PH2 PH3 PHN0 PHN1 PHN2 PHN3 CREF rkz_lo
xbias VDD VSS NB VGM VLOB VLOT VCMREF                 rkz_bias
xlev  VDD VSS NB VLOB VLOT VLOBH VLOBL VLOTH VLOTL     rkz_lolev
xdrvb VDD VSS NB PH0 PHN0 VLOBH VLOBL LOIP LOIN       rkz_lodrv_b
xdrvt VDD VSS NB PH2 PHN2 VLOTH VLOTL LOQP LOQN       rkz_lodrv_t
xin   INP INN VGM VSS                                 rkz_inbias
xcore VDD VSS INP INN LOIP LOIN LOQP LOQN OP ON PG VCMS NB rkz_core
xcmfb VDD VSS VCMS VCMREF PG NB OP ON                 rkz_cmfb
xifc  OP ON                                           rkz_ifcap
xbufp VDD VSS OP OUTP NB                              rkz_buf
xbufn VDD VSS ON OUTN NB                              rkz_buf
* wire: input lines, pad to gm gates, 300 um each
Cw_inp INP VSS 30f
Cw_inn INN VSS 30f
* wire: LO lines, drivers to quad gates, 200 um each
Cw_loip LOIP VSS 20f
Cw_loin LOIN VSS 20f
Cw_loqp LOQP VSS 20f
Cw_loqn LOQN VSS 20f
* wire: outputs of the core to the IF cap, CMFB and buffers, 200 um each
Cw_op OP VSS 20f
Cw_on ON VSS 20f
* wire: PG from the CMFB to the bleed gates, 100 um
Cw_pg PG VSS 10f
* wire: buffered outputs to their pads, 300 um each
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f
* wire: NB to the sinks of every block, 700 um
Cw_nb NB VSS 70f
.ends rakzdemod_clk
