* respiration: a long record of the Verilog-A model channel (rakzdemod_va, card rkzm)
* on the test board, R_e (60 ohm) moving as breathing and heart beat, 0.5 ohm at
* 0.25 Hz and 0.05 ohm at 1.25 Hz, over 8 s (two breaths, ten beats) after 50 ms of
* settling. The excitation runs at 100 kHz in phase with the commutation, as in the
* demod bench. Outside CI: `make respiration` (tools/longrec/longrec.py respiration).
* The run folder is the working directory; the environment names the rest:
*   ROOT  project root;  LR_OSDI  the compiled model;  LR_CARD  the model card
* Runs, each at one fixed step (the step count is fixed by the record's length):
*   step_59.5_100n, step_60.5_100n  R_e held at 59.5 and at 60.5 ohm, 42 ms each at the
*            record's step, written at every step over 39.9..42 ms (read over 40..42 ms,
*            settled): the demod bench's step on the same model, board and numerics,
*            from which the post script predicts the record's amplitudes
*   step_59.5_25n, step_60.5_25n  the same at 25 ns: what the 100 ns step costs the
*            demodulated DC, and the in-phase step set beside the model's parameters
*   record   R_e moving, 8.05 s at 100 ns (100 points a carrier period, 80.5 million
*            steps); only the recorder's two outputs are kept, sampled
*            every 1 ms (.options interp): fo, the output differential, and fr, R_e
*            in ohms, each through the same two-pole 100 Hz low-pass (two buffered
*            1 kohm / 1.5915 uF sections). The low-pass takes the 200 kHz products
*            down by 4e6 before the 1 kHz sampling, and since R_e passes the very
*            same filter, the ratio of the two records at 0.25 or 1.25 Hz carries
*            no trace of it.
* Post: tools/longrec/longrec.py (respiration).
.include $ROOT/tools/longrec/board_lr.sp
.include $LR_CARD
.param re_t=60 ra1=0 ra2=0
Vdd vdd 0 1.8
Nxdut vdd 0 inp inn loip loin loqp loqn outp outn rkzm
xb inp inn loip loin loqp loqn outp outn rem rkz_board_lr exc_a=50u exc_f=100k
+ re={re_t} re_a1={ra1} re_f1=0.25 re_a2={ra2} re_f2=1.25
* recorder: the output differential and R_e, each through two buffered RC sections
Efo1  fo1i 0 outp outn 1
Rfo1  fo1i fo1 1k
Cfo1  fo1 0 1.5915u
Efo2  fo2i 0 fo1 0 1
Rfo2  fo2i fo 1k
Cfo2  fo 0 1.5915u
Efr1  fr1i 0 rem 0 1
Rfr1  fr1i fr1 1k
Cfr1  fr1 0 1.5915u
Efr2  fr2i 0 fr1 0 1
Rfr2  fr2i fr 1k
Cfr2  fr 0 1.5915u
.options interp
.control
pre_osdi $LR_OSDI
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn)
foreach st 100n 25n
  foreach r 59.5 60.5
    alterparam re_t = $r
    reset
    tran $st 42m 39.9m $st
    let vin = v(inp) - v(inn)
    let vout = v(outp) - v(outn)
    let loi = v(loip) - v(loin)
    let loq = v(loqp) - v(loqn)
    wrdata step_{$r}_{$st}.dat vin vout loi loq
    destroy all
  end
end
alterparam re_t = 60
alterparam ra1 = 0.5
alterparam ra2 = 0.05
reset
delete all
save v(fo) v(fr)
tran 1m 8.05 0 100n
rusage all
wrdata record.dat v(fo) v(fr)
.endc
.end
