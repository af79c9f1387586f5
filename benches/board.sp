* rakzdemod test board: electrode-tissue network, excitation driver, LO generators,
* output loads. Included by every channel bench (.include $ROOT/benches/board.sp);
* the supply is the deck's own. Everything here is off chip, so ideal sources and
* plain R and C stand for the board, the patch and the body.
*
* Ports: the channel's pins. Nodes inside: ta/tb (sensed tissue segment ends),
* ep/en (sense electrodes' skin side), dp/dn (drive nodes).
*
* Parameters (instance line overrides):
*   exc_a, exc_f  excitation current, peak, sine at phase 0 (starts at its mean)
*   exc_td        excitation start (it starts at its mean then)
*   re            extracellular resistance of the sensed segment (demod steps it)
*   gen_a, gen_f  differential voltage generator at the sense electrodes, peak
*                 differential across its two 10 ohm legs (compression, gain sweeps)
*   gen_td        generator start (it starts at its mean)
*   lo_a          LO amplitude, peak per pin (0.2 V)
*   loi_f, loq_f  LO frequencies (50 kHz; the Gilbert variant runs LOI at 100 kHz)
*   loi_hold, loq_hold  1: that pair is DC-driven through its 1 kohm at
*                 lox_dc +/- lox_sgn*lo_a and its 1 nF is bypassed (static runs, review R1)
*   loi_dc, loq_dc      the on-chip DC level of that pair (read from the run's own .op)
*   loi_sgn, loq_sgn    +1 or -1: the held switch state; 0: held at the crossing
*   cc_loi, cc_loq  leak capacitance from LOIP (or LOQP) onto INP (0.5 pF in the leak bench)
*   loip_ph, loin_ph, loqp_ph, loqn_ph  start phase of each LO generator's sine, in
*                 degrees added to its own (0 but in the leak bench, which starts each
*                 pin in its steady state: benches/leak.sp)
*
* Phases: LOIP = +sin, LOIN = -sin (0/180 deg); LOQP = +cos, LOQN = -cos (90/270 deg).
* Every generator starts at its mean (review R2): cosine by a delay of 3T/4 and
* minus cosine by T/4, so the coupling capacitors start with no charge step.
* sgn(LOI)*sgn(LOQ) is then a 100 kHz square wave in phase with sin(2*pi*100k*t),
* and so is the excitation at exc_f = 100 kHz.

.subckt rkz_board INP INN LOIP LOIN LOQP LOQN OUTP OUTN
+ exc_a=50u exc_f=100k exc_td=0 re=60 gen_a=0 gen_f=101k gen_td=0
+ lo_a=0.2 loi_f=50k loq_f=50k
+ loi_hold=0 loq_hold=0 loi_dc=0 loq_dc=0 loi_sgn=1 loq_sgn=1
+ cc_loi=0 cc_loq=0 loip_ph=0 loin_ph=0 loqp_ph=0 loqn_ph=0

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

* --- tissue: 20 ohm segments to the drive sites, sensed Cole segment between ta and tb
Rsegp sdp ta 20
Rsegn tb sdn 20
Rext  ta tb {re}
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

* --- LO generators: 1 kohm source, 1 nF to the pin; held pairs are DC-driven, 1 nF bypassed
Vloip gip 0 SIN({loi_hold*(loi_dc+loi_sgn*lo_a)} {(1-loi_hold)*lo_a} {loi_f} 0 0 {loip_ph})
Vloin gin 0 SIN({loi_hold*(loi_dc-loi_sgn*lo_a)} {-(1-loi_hold)*lo_a} {loi_f} 0 0 {loin_ph})
Vloqp gqp 0 SIN({loq_hold*(loq_dc+loq_sgn*lo_a)} {(1-loq_hold)*lo_a} {loq_f} {0.75/loq_f} 0 {loqp_ph})
Vloqn gqn 0 SIN({loq_hold*(loq_dc-loq_sgn*lo_a)} {(1-loq_hold)*lo_a} {loq_f} {0.25/loq_f} 0 {loqn_ph})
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
.ends rkz_board
