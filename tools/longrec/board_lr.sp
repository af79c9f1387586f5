* rkz_board_lr: the test board of benches/board.sp for the long records and sweeps
* of the Verilog-A model (tools/longrec/longrec.py, benches/respiration.sp). Its
* network, sources and loads are rkz_board's, line for line (tests/test_longrec.py
* holds every other line of this copy equal to board.sp's), with two changes:
*
*   R_e   Rext becomes a resistor whose value moves in time (breathing and heart
*         beat): Bext carries V(ta,tb)/V(REM), and V(REM) = R_e(t) in ohms
*         = re + re_a1*sin(2 pi re_f1 t) + re_a2*sin(2 pi re_f2 t), from t = 0,
*         so R_e starts at re and moves smoothly. REM is a port (the one port that
*         rkz_board has not), so that a deck can record R_e.
*   LO    each LO pin's generator carries its own second harmonic: a series source
*         lo_h2*lo_a*sin(2*phi_pin + lo_h2_deg) at twice the pin's frequency, phi_pin
*         being that pin's fundamental phase (0, 180, 90, 270 deg). An even
*         harmonic of the 0/180 deg pair is then common to its two pins, as from
*         two generators of one kind; lo_h2_n = 0 leaves it on the P pins alone
*         (half of it differential). Each harmonic source starts at its mean by a
*         delay (as the fundamentals do, review R2); held pairs carry none. The
*         start phases loip_ph .. loqn_ph (rkz_board's, 0 but in the leak bench)
*         shift the fundamentals alone.
*
* With re_a1 = re_a2 = lo_h2 = 0 (the defaults) it is rkz_board.
*
* Extra parameters:
*   re_a1, re_f1, re_a2, re_f2   R_e modulation, ohm peak and Hz
*   lo_h2        second harmonic of each LO generator, share of lo_a (0.01 = 1 %)
*   lo_h2_deg    its phase against twice the pin's own fundamental phase, degrees
*   lo_h2_n      1: on all four pins; 0: on LOIP and LOQP alone

.subckt rkz_board_lr INP INN LOIP LOIN LOQP LOQN OUTP OUTN REM
+ exc_a=50u exc_f=100k exc_td=0 re=60 gen_a=0 gen_f=101k gen_td=0
+ lo_a=0.2 loi_f=50k loq_f=50k
+ loi_hold=0 loq_hold=0 loi_dc=0 loq_dc=0 loi_sgn=1 loq_sgn=1
+ cc_loi=0 cc_loq=0 loip_ph=0 loin_ph=0 loqp_ph=0 loqn_ph=0
+ re_a1=0 re_f1=0.25 re_a2=0 re_f2=1.25 lo_h2=0 lo_h2_deg=0 lo_h2_n=1

* --- excitation: push-pull current driver, 1 Mohm || 10 pF output each side, CM 0.9 V
Vcm   cm 0 0.9
Iexp  cm dp SIN(0 {exc_a} {exc_f} {exc_td})
Iexn  dn cm SIN(0 {exc_a} {exc_f} {exc_td})
Rdrp  dp cm 1meg
Cdrp  dp cm 10p
Rdrn  dn cm 1meg
Cdrn  dn cm 10p

* --- drive electrodes: 620 kohm || 4.7 nF (harmonised test impedance of the IEC 60601-2 ECG standards)
Redp  dp sdp 620k
Cedp  dp sdp 4.7n
Redn  dn sdn 620k
Cedn  dn sdn 4.7n

* --- tissue: 20 ohm segments to the drive sites, sensed Cole segment between ta and tb;
* R_e moves in time (V(REM) in ohms)
Rsegp sdp ta 20
Rsegn tb sdn 20
Bre   REM 0 V = {re} + {re_a1}*sin(6.283185307179586*{re_f1}*time) + {re_a2}*sin(6.283185307179586*{re_f2}*time)
Bext  ta tb I = V(ta,tb)/V(REM)
Rint  ta tm 40
Cmem  tm tb 20n

* --- differential voltage generator at the sensed segment, 10 ohm each leg;
* disconnected (1 Tohm legs) when gen_a = 0, so it does not shunt the tissue
Vgp   gp cm SIN(0 {gen_a/2} {gen_f} {gen_td})
Vgn   gn cm SIN(0 {-gen_a/2} {gen_f} {gen_td})
Rgp   gp ta {gen_a > 0 ? 10 : 1e12}
Rgn   gn tb {gen_a > 0 ? 10 : 1e12}

* --- sense electrodes and 1 nF coupling to the pins
Resp  ta ep 620k
Cesp  ta ep 4.7n
Resn  tb en 620k
Cesn  tb en 4.7n
Ccp   ep INP 1n
Ccn   en INN 1n

* --- LO generators: 1 kohm source, 1 nF to the pin; held pairs are DC-driven, 1 nF bypassed;
* each fundamental in series with its second harmonic (hip..hqn to ground)
Vloip gip hip SIN({loi_hold*(loi_dc+loi_sgn*lo_a)} {(1-loi_hold)*lo_a} {loi_f} 0 0 {loip_ph})
Vloin gin hin SIN({loi_hold*(loi_dc-loi_sgn*lo_a)} {-(1-loi_hold)*lo_a} {loi_f} 0 0 {loin_ph})
Vloqp gqp hqp SIN({loq_hold*(loq_dc+loq_sgn*lo_a)} {(1-loq_hold)*lo_a} {loq_f} {0.75/loq_f} 0 {loqp_ph})
Vloqn gqn hqn SIN({loq_hold*(loq_dc-loq_sgn*lo_a)} {(1-loq_hold)*lo_a} {loq_f} {0.25/loq_f} 0 {loqn_ph})
* harmonic of a pin whose fundamental phase is p (LOIP 0, LOIN 180, LOQP 90, LOQN 270 deg):
* sin(2 w t + 2p + d) = sin(2 w (t - td)), td = ((-2p - d) mod 360) / 360 / (2 f), d = lo_h2_deg,
* so that it starts at its mean
Vh2ip hip 0 SIN(0 {(1-loi_hold)*lo_h2*lo_a} {2*loi_f} {((-lo_h2_deg)-360*floor((-lo_h2_deg)/360))/360/(2*loi_f)})
Vh2in hin 0 SIN(0 {(1-loi_hold)*lo_h2_n*lo_h2*lo_a} {2*loi_f} {((-360-lo_h2_deg)-360*floor((-360-lo_h2_deg)/360))/360/(2*loi_f)})
Vh2qp hqp 0 SIN(0 {(1-loq_hold)*lo_h2*lo_a} {2*loq_f} {((-180-lo_h2_deg)-360*floor((-180-lo_h2_deg)/360))/360/(2*loq_f)})
Vh2qn hqn 0 SIN(0 {(1-loq_hold)*lo_h2_n*lo_h2*lo_a} {2*loq_f} {((-540-lo_h2_deg)-360*floor((-540-lo_h2_deg)/360))/360/(2*loq_f)})
Rsip  gip sip 1k
Rsin  gin sin 1k
Rsqp  gqp sqp 1k
Rsqn  gqn sqn 1k
Cxip  sip LOIP 1n
Cxin  sin LOIN 1n
Cxqp  sqp LOQP 1n
Cxqn  sqn LOQN 1n
Rbip  sip LOIP {loi_hold > 0.5 ? 1m : 1e15}
Rbin  sin LOIN {loi_hold > 0.5 ? 1m : 1e15}
Rbqp  sqp LOQP {loq_hold > 0.5 ? 1m : 1e15}
Rbqn  sqn LOQN {loq_hold > 0.5 ? 1m : 1e15}

* --- LO leakage onto the positive input line (leak bench)
Clki  LOIP INP {max(cc_loi, 1e-21)}
Clkq  LOQP INP {max(cc_loq, 1e-21)}

* --- output loads: 2 pF || 1 Mohm each
Rlp   OUTP 0 1meg
Clp   OUTP 0 2p
Rln   OUTN 0 1meg
Cln   OUTN 0 2p
.ends rkz_board_lr
