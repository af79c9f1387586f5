* cmfb: common-mode feedback loop gain and phase margin, LO frozen by DC drive
* (design review R1) in three states: both layers held (+,+), held (+,-), and both
* at the crossing (0,0). The loop is broken at VCMS, the OTA's sense input, whose
* only load is one gate: an L/C break (1 GH, 1 F) there changes the loop's loading
* by well under 1 %. T = -V(vcms_ret)/V(vcms_in), negative-feedback convention.
* The channel is wired here as in cells/rakzdemod.sp (tests/test_netlists.py keeps the two alike), with VCMS
* split into vcms_ret (the R_CM divider in rkz_load) and vcms_in (the OTA's gate).
* Post: benches/cmfb.py (phase margin, crossover, OTA V_DS margins, switch currents).
.include $ROOT/benches/board.sp
.include $ROOT/cells/rkz_core.sp
.subckt rkz_cmfb_loop VDD VSS INP INN LOIP LOIN LOQP LOQN OUTP OUTN VCMS_IN VCMS_RET
xbias VDD VSS NB VGM VLOB VLOT VCMREF                 rkz_bias
xpin  INP INN LOIP LOIN LOQP LOQN VGM VLOB VLOT VSS   rkz_pinbias
xcore VDD VSS INP INN LOIP LOIN LOQP LOQN OP ON PG VCMS_RET NB rkz_core
xcmfb VDD VSS VCMS_IN VCMREF PG NB OP ON              rkz_cmfb
xifc  OP ON                                           rkz_ifcap
xbufp VDD VSS OP OUTP NB                              rkz_buf
xbufn VDD VSS ON OUTN NB                              rkz_buf
* wire: input lines, pad to gm gates, 300 um each
Cw_inp INP VSS 30f
Cw_inn INN VSS 30f
* wire: LO lines, pad to quad gates, 300 um each
Cw_loip LOIP VSS 30f
Cw_loin LOIN VSS 30f
Cw_loqp LOQP VSS 30f
Cw_loqn LOQN VSS 30f
* wire: outputs of the core to the IF cap, CMFB and buffers, 200 um each
Cw_op OP VSS 20f
Cw_on ON VSS 20f
* wire: PG from the CMFB to the bleed gates, 100 um
Cw_pg PG VSS 10f
* wire: buffered outputs to their pads, 300 um each
Cw_outp OUTP VSS 30f
Cw_outn OUTN VSS 30f
* wire: NB to the sinks of every block, 500 um
Cw_nb NB VSS 50f
.ends rkz_cmfb_loop
.param lidc=0 lqdc=0 lis=1 lqs=1
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn loip loin loqp loqn outp outn vcms_in vcms_ret rkz_cmfb_loop
Lbrk vcms_ret vcms_in 1G
Cbrk vcms_in inj 1
Vinj inj 0 DC 0 AC 1
xb inp inn loip loin loqp loqn outp outn rkz_board exc_a=0
+ loi_hold=1 loq_hold=1 loi_dc={lidc} loq_dc={lqdc} loi_sgn={lis} loq_sgn={lqs}
.control
op
let vlob_op = v(xdut.vlob)
let vlot_op = v(xdut.vlot)
set vlob_v = $&vlob_op
set vlot_v = $&vlot_op
alterparam lidc=$vlob_v
alterparam lqdc=$vlot_v
* state pp: LOI held at +1, LOQ at +1
alterparam lis=1
alterparam lqs=1
reset
op
let m_xm1 = abs(@m.xdut.xcmfb.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m_xm2 = abs(@m.xdut.xcmfb.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let m_xm5 = abs(@m.xdut.xcmfb.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let m_xm3 = abs(@m.xdut.xcmfb.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcmfb.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_xm4 = abs(@m.xdut.xcmfb.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcmfb.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let i_xmb1 = @m.xdut.xcore.xquad.xmb1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_xmb2 = @m.xdut.xcore.xquad.xmb2.msky130_fd_pr__nfet_01v8_lvt[id]
let i_xmt1 = @m.xdut.xcore.xquad.xmt1.msky130_fd_pr__nfet_01v8[id]
let i_xmt2 = @m.xdut.xcore.xquad.xmt2.msky130_fd_pr__nfet_01v8[id]
let vb = v(xdut.nb)
let vg = v(xdut.vgm)
let vlb = v(xdut.vlob)
let vlt = v(xdut.vlot)
let vcr = v(xdut.vcmref)
let vpg = v(xdut.pg)
let vop = v(xdut.op)
let von = v(xdut.on)
print m_xm1 m_xm2 m_xm5 m_xm3 m_xm4 i_xmb1 i_xmb2 i_xmt1 i_xmt2 vb vg vlb vlt vcr vpg vop von > cmfb_pp_op.txt
ac dec 20 10 100Meg
let tre = real(-v(vcms_ret)/v(vcms_in))
let tim = imag(-v(vcms_ret)/v(vcms_in))
wrdata cmfb_pp_ac.dat tre tim
destroy all
* state pm: LOI held at +1, LOQ at -1
alterparam lis=1
alterparam lqs=-1
reset
op
let m_xm1 = abs(@m.xdut.xcmfb.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m_xm2 = abs(@m.xdut.xcmfb.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let m_xm5 = abs(@m.xdut.xcmfb.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let m_xm3 = abs(@m.xdut.xcmfb.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcmfb.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_xm4 = abs(@m.xdut.xcmfb.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcmfb.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let i_xmb1 = @m.xdut.xcore.xquad.xmb1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_xmb2 = @m.xdut.xcore.xquad.xmb2.msky130_fd_pr__nfet_01v8_lvt[id]
let i_xmt1 = @m.xdut.xcore.xquad.xmt1.msky130_fd_pr__nfet_01v8[id]
let i_xmt2 = @m.xdut.xcore.xquad.xmt2.msky130_fd_pr__nfet_01v8[id]
let vb = v(xdut.nb)
let vg = v(xdut.vgm)
let vlb = v(xdut.vlob)
let vlt = v(xdut.vlot)
let vcr = v(xdut.vcmref)
let vpg = v(xdut.pg)
let vop = v(xdut.op)
let von = v(xdut.on)
print m_xm1 m_xm2 m_xm5 m_xm3 m_xm4 i_xmb1 i_xmb2 i_xmt1 i_xmt2 vb vg vlb vlt vcr vpg vop von > cmfb_pm_op.txt
ac dec 20 10 100Meg
let tre = real(-v(vcms_ret)/v(vcms_in))
let tim = imag(-v(vcms_ret)/v(vcms_in))
wrdata cmfb_pm_ac.dat tre tim
destroy all
* state xx: LOI held at +0, LOQ at +0
alterparam lis=0
alterparam lqs=0
reset
op
let m_xm1 = abs(@m.xdut.xcmfb.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m_xm2 = abs(@m.xdut.xcmfb.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let m_xm5 = abs(@m.xdut.xcmfb.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm5.msky130_fd_pr__nfet_01v8[vdsat])
let m_xm3 = abs(@m.xdut.xcmfb.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcmfb.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m_xm4 = abs(@m.xdut.xcmfb.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcmfb.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let i_xmb1 = @m.xdut.xcore.xquad.xmb1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_xmb2 = @m.xdut.xcore.xquad.xmb2.msky130_fd_pr__nfet_01v8_lvt[id]
let i_xmt1 = @m.xdut.xcore.xquad.xmt1.msky130_fd_pr__nfet_01v8[id]
let i_xmt2 = @m.xdut.xcore.xquad.xmt2.msky130_fd_pr__nfet_01v8[id]
let vb = v(xdut.nb)
let vg = v(xdut.vgm)
let vlb = v(xdut.vlob)
let vlt = v(xdut.vlot)
let vcr = v(xdut.vcmref)
let vpg = v(xdut.pg)
let vop = v(xdut.op)
let von = v(xdut.on)
print m_xm1 m_xm2 m_xm5 m_xm3 m_xm4 i_xmb1 i_xmb2 i_xmt1 i_xmt2 vb vg vlb vlt vcr vpg vop von > cmfb_xx_op.txt
ac dec 20 10 100Meg
let tre = real(-v(vcms_ret)/v(vcms_in))
let tim = imag(-v(vcms_ret)/v(vcms_in))
wrdata cmfb_xx_ac.dat tre tim
destroy all
.endc
.end
