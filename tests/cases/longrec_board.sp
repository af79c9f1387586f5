* longrec_board: tools/longrec/board_lr.sp against benches/board.sp (tests/test_longrec.py).
* Instance a: rkz_board_lr at rest (defaults); b: rkz_board; c: rkz_board_lr with a 3 %
* second harmonic at 90 deg on its LO generators (run x: on all four pins, run y: on
* LOIP and LOQP alone) and R_e moving 0.5 ohm at 2 kHz. Each pin loaded by 1 Mohm to
* ground. 1.2 ms at a fixed 50 ns step; written: board_1.dat (run x), board_0.dat (run y).
.include $ROOT/benches/board.sp
.include $ROOT/tools/longrec/board_lr.sp
.param hn=1
xa a_inp a_inn a_ip a_in a_qp a_qn a_op a_on rema rkz_board_lr
xb b_inp b_inn b_ip b_in b_qp b_qn b_op b_on rkz_board
xc c_inp c_inn c_ip c_in c_qp c_qn c_op c_on rem rkz_board_lr lo_h2=0.03 lo_h2_deg=90 lo_h2_n={hn}
+ re_a1=0.5 re_f1=2k
Ra1 a_inp 0 1meg
Ra2 a_inn 0 1meg
Ra3 a_ip 0 1meg
Ra4 a_in 0 1meg
Ra5 a_qp 0 1meg
Ra6 a_qn 0 1meg
Rb1 b_inp 0 1meg
Rb2 b_inn 0 1meg
Rb3 b_ip 0 1meg
Rb4 b_in 0 1meg
Rb5 b_qp 0 1meg
Rb6 b_qn 0 1meg
Rc1 c_inp 0 1meg
Rc2 c_inn 0 1meg
Rc3 c_ip 0 1meg
Rc4 c_in 0 1meg
Rc5 c_qp 0 1meg
Rc6 c_qn 0 1meg
.control
set num_threads=1
foreach n 1 0
  alterparam hn = $n
  reset
  tran 50n 1.2m 0 50n
  wrdata board_{$n}.dat v(a_ip) v(a_in) v(a_qp) v(a_qn) v(a_inp) v(b_ip) v(b_in) v(b_qp) v(b_qn) v(b_inp) v(c_ip) v(c_in) v(c_qp) v(c_qn) v(rem)
  destroy all
end
.endc
.end
