* sweep: one transient of the Verilog-A model (rakzdemod_va, instance Nxdut, card
* rkzm) on the test board (rkz_board_lr: rkz_board with a second harmonic on the LO
* generators), for the sweeps of tools/longrec/longrec.py (linearity, carrier, lo).
* Every run is 2.5 ms at a fixed step, written from 0.49 ms and read over 0.5..2.5 ms:
* 2 ms, whole periods of the LO, the carriers and the IFs that the sweeps use (1 kHz
* grid); a run that checks the start's settling goes on to 10.5 ms.
* The run folder is the working directory; the environment names the rest:
*   ROOT       project root
*   LR_OSDI    the compiled model;  LR_CARD  the card (.model rkzm rakzdemod_va ...)
*   LR_PARAMS  the run's .param line: exa exf (excitation, A peak, Hz), ga gf
*              (generator, V peak differential, Hz), loa (LO peak per pin, V), lif
*              (LOI frequency), lqh (1: LOQ pair held, the Gilbert variant), cci ccq
*              (leak from LOIP / LOQP onto INP, F), h2 h2deg h2n (LO second harmonic)
*   LR_STEP    the time step (largest and printed step alike)
*   LR_TSTOP   the run's end (2.5m; longer where a sweep reads a later window)
* The held LOQ pair is driven at V(LOQP) of this run's own operating point
* +/- loa (design review R1), as in benches/leak.sp.
.include $LR_PARAMS
.include $ROOT/tools/longrec/board_lr.sp
.include $LR_CARD
.param lqdc=0
Vdd vdd 0 1.8
Nxdut vdd 0 inp inn loip loin loqp loqn outp outn rkzm
xb inp inn loip loin loqp loqn outp outn rem rkz_board_lr exc_a={exa} exc_f={exf}
+ gen_a={ga} gen_f={gf} lo_a={loa} loi_f={lif} loq_hold={lqh} loq_dc={lqdc}
+ cc_loi={cci} cc_loq={ccq} lo_h2={h2} lo_h2_deg={h2deg} lo_h2_n={h2n}
.options interp
.control
pre_osdi $LR_OSDI
set num_threads=1
op
let vlot_op = v(loqp)
echo "vlot_op_v = $&vlot_op"
alterparam lqdc = $&vlot_op
reset
save v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn)
setcs step = $LR_STEP
setcs tstop = $LR_TSTOP
tran $step $tstop 0.49m $step
rusage all
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let loi = v(loip) - v(loin)
let loq = v(loqp) - v(loqn)
let lop = v(loip)
let lqp = v(loqp)
wrdata run.dat vin vout loi loq lop lqp
.endc
.end
