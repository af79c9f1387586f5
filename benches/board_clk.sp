* rakzdemod_clk test board: the pin mode's board (benches/board.sp: excitation driver,
* electrodes, tissue, generator, output loads) with its LO generators idle, and the
* clock and reset sources. Included by every clocked-channel bench, with board.sp.
*
* Parameters as rkz_board's (exc_a, exc_f, exc_td, re, gen_a, gen_f, gen_td), and
*   clk_f    CLK frequency (400 kHz = 8 x f_LO)
*   clk_td   first CLK rising edge
*   rst_t    RSTN's release (low from the start)
*
* The excitation is a sine that starts at exc_td at its mean and rising, so a bench
* times it by CREF by taking exc_td from a CREF edge. rkz_board's LO generators are held
* at 0 V with no swing (lo_a = 0, both pairs held); its ports lo1 to lo4 end there.
* CLK: 0 to VDD, 2 ns edges, through 50 ohm; RSTN: 10 ns edge through 1 kohm;
* CREF: 2 pF of board trace and the excitation driver's input.

.subckt rkz_board_clk INP INN OUTP OUTN CLK RSTN CREF
+ exc_a=50u exc_f=100k exc_td=0 re=60 gen_a=0 gen_f=101k gen_td=0
+ clk_f=400k clk_td=0.5u rst_t=2u
xbody INP INN lo1 lo2 lo3 lo4 OUTP OUTN rkz_board exc_a={exc_a} exc_f={exc_f} exc_td={exc_td}
+ re={re} gen_a={gen_a} gen_f={gen_f} gen_td={gen_td} lo_a=0 loi_hold=1 loq_hold=1
Vclk  gclk 0 PULSE(0 {vdd} {clk_td} 2n 2n {0.5/clk_f - 2n} {1/clk_f})
Rclk  gclk CLK 50
Vrst  grst 0 PWL(0 0 {rst_t} 0 {rst_t + 10n} {vdd})
Rrst  grst RSTN 1k
Ccref CREF 0 2p
.ends rkz_board_clk
