* cmfb: common-mode feedback loop gain and phase margin, LO frozen by DC drive
* (design review R1) in three states: both layers held (+,+), held (+,-), and both
* at the crossing (0,0). The loop is broken on the VCMS wire between rkz_load's
* R_CM divider (vcms_ret) and the OTA's sense gate (vcms_in), with the Miller caps
* inside rkz_cmfb left connected: a break at PG would also cut the local Miller
* path and hide the lag of VCMS. Tian's method (Middlebrook's double injection):
* a 0 V series source Vz (vcms_in - vcms_ret = vz) and a shunt current source Iz
* into vcms_ret, two .ac runs,
*   voltage injection  Tv = -V(vcms_ret)/V(vcms_in)
*   current injection  Ti = i_r/i_f, i_f = -I(Vz) into the OTA side, i_r = 1 - i_f
*   T = (Tv*Ti - 1)/(Tv + Ti + 2)   (1/(1+T) = 1/(1+Tv) + 1/(1+Ti))
* which holds with both sides' loading, negative-feedback convention.
* The channel is wired here as in cells/rakzdemod.sp (tests/test_netlists.py keeps
* the two alike), with VCMS split into vcms_ret and vcms_in.
* Each state's operating point prints the OTA devices' V_DS - V_DSsat (R6), the bias
* levels, and the LO pins and the core's labelled nets (IDP IDN X Y) from which the
* post script checks that the state was held: the switch check reads no device
* inside the drawn core (its devices are renumbered by extraction).
* Post: benches/cmfb.py (phase margin, crossover, OTA V_DS margins, held states).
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
Vz vcms_in vcms_ret DC 0 AC 1
Iz 0 vcms_ret DC 0 AC 0
xb inp inn loip loin loqp loqn outp outn rkz_board exc_a=0
+ loi_hold=1 loq_hold=1 loi_dc={lidc} loq_dc={lqdc} loi_sgn={lis} loq_sgn={lqs}
.control
op
let vlob_op = v(xdut.vlob)
let vlot_op = v(xdut.vlot)
alterparam lidc = $&vlob_op
alterparam lqdc = $&vlot_op
destroy $curplot
* frozen states: name, held sign of LOI, held sign of LOQ (0: at the crossing)
set st  = ( pp pm xx )
set sgi = ( 1  1  0 )
set sgq = ( 1  -1 0 )
foreach k 1 2 3
  alterparam lis = $sgi[$k]
  alterparam lqs = $sgq[$k]
  reset
  op
  let m_xm1 = abs(@m.xdut.xcmfb.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_xm2 = abs(@m.xdut.xcmfb.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm2.msky130_fd_pr__nfet_01v8[vdsat])
  let m_xm5 = abs(@m.xdut.xcmfb.xm5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcmfb.xm5.msky130_fd_pr__nfet_01v8[vdsat])
  let m_xm3 = abs(@m.xdut.xcmfb.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcmfb.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let m_xm4 = abs(@m.xdut.xcmfb.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcmfb.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let vb = v(xdut.nb)
  let vg = v(xdut.vgm)
  let vlb = v(xdut.vlob)
  let vlt = v(xdut.vlot)
  let vcr = v(xdut.vcmref)
  let vpg = v(xdut.pg)
  let vop = v(xdut.op)
  let von = v(xdut.on)
  let vloip = v(loip)
  let vloin = v(loin)
  let vloqp = v(loqp)
  let vloqn = v(loqn)
  let vidp = v(xdut.xcore.idp)
  let vidn = v(xdut.xcore.idn)
  let vx = v(xdut.xcore.x)
  let vy = v(xdut.xcore.y)
  print m_xm1 m_xm2 m_xm5 m_xm3 m_xm4 vb vg vlb vlt vcr vpg vop von vloip vloin vloqp vloqn vidp vidn vx vy > cmfb_$st[$k]_op.txt
  destroy $curplot
  alter vz ac = 1
  alter iz ac = 0
  ac dec 20 10 100Meg
  set pv = $curplot
  alter vz ac = 0
  alter iz ac = 1
  ac dec 20 10 100Meg
  set pi = $curplot
  let tv = -{$pv}.v(vcms_ret) / {$pv}.v(vcms_in)
  let i_f = -{$pi}.i(vz)
  let ti = (1 - i_f) / i_f
  let tl = (tv * ti - 1) / (tv + ti + 2)
  let tre = real(tl)
  let tim = imag(tl)
  wrdata cmfb_$st[$k]_ac.dat tre tim
  destroy $pv
  destroy $pi
end
.endc
.end
