* leak: self-mixing input-referred offset, this channel against its Gilbert variant.
* Excitation off; 0.5 pF from LOIP (then from LOQP) onto INP. The Gilbert variant
* is the same channel with LOI at 100 kHz and the LOQ pair held static by DC drive
* through its 1 kohm at VLOT +/- A_LO read from this run's own operating point
* (design review R1), so both modes carry equal current by construction.
*
* The leak's line at INP: an .ac of the leaking pin's generator, at that mode's LO
* frequency and operating point with 0.5 pF from that pin, gives the line on INP - INN
* per volt on the pin (leak_ac_s/q/g.txt); the post script expects that times the
* pin's own line in the run, so the injection is read from the network simulated
* here, never from a copy of the board.
*
* LO start in steady state. Each LO pin is its generator through 1 nF into the pin's
* own 1 Mohm: a sine that starts at zero leaves that high-pass a DC residue of about
* A_LO/(w x 1 ms) (0.6 mV at 50 kHz), decaying over about 1 ms, which skews the
* commutation and mixes the leak's own line to DC (on 2.5 ms runs read from 0.5 ms it
* added -0.1 uV to the channel's offset). So each generator starts late in phase by
* its pin's lead (the board's loip_ph .. loqn_ph), found in two short pre-runs a mode:
* a pin's mean over its third LO period less its level (VLOB, VLOT) is -a x lead for a
* generator of peak a; the second pre-run corrects the first's phases. The LO
* differentials then carry under 2 uV of residue instead of 1.2 mV. (An .ac at the
* operating point gives leads about 10 % short: the switches' gates load the pins
* differently while they switch.)
*
* Integration: trapezoidal. Under mismatch the DC of a switching run moves with the
* time step as about h^2; with gear (order 2) at 75 ns a sample's Gilbert DC stood
* 0.7 uV (input-referred) off its fine-step value and the 60 ns copy 0.3 uV apart;
* the trapezoidal rule at 75 ns comes within 0.12 uV, the 60 ns copy 0.1 uV apart,
* for fewer points.
*
* Runs (each from a fresh operating point, which holds the bias, the CMFB and the IF;
* with the LO pins in steady state, what settles is the IF pole and the CMFB as the
* LO starts, with about 10 us (a leak run's offset is within 0.001 uV of its slow
* trend from 0.12 ms), and a slow start of about 1 ms left in the channel's leak
* offsets (not the LO pins'; most likely the input network's 1 nF into its 1 Mohm
* under the leak's line): read over 0.2..0.4 ms the channel's offset is about
* 0.007 uV short of its settled value, the bench's start-up floor on that figure):
*   s_gain, g_gain   channel / Gilbert variant, excitation at 101 kHz, no leak: the
*                    1 kHz-IF gain that input-refers the offsets. 1.25 ms, read over
*                    0.25..1.25 ms: one 1 kHz period (whole periods of 50, 100 and
*                    101 kHz); from 0.1 ms on the gain read moves under 0.0001 dB.
*   s_floor, g_floor no excitation, no leak: the DC each leak run is taken against
*   s_floor2, g_floor2  the same with another time step (20 / 60 ns against 25 / 75
*                    ns): the bench's repeatability (its floor), a difference of two
*                    runs of one sample, which no static offset enters
*   s_loi, s_loq     channel, 0.5 pF from LOIP / from LOQP
*   g_loi            Gilbert variant, 0.5 pF from LOIP (a leak from the held LOQP
*                    carries no LO, so LOIP is its worst case)
*   The DC runs last 0.4 ms and are read over 0.2..0.4 ms (10 LO periods of the
*   channel, 20 of the Gilbert variant): the DC over whole LO periods, the LO line at
*   INP and the output lines at 50 and 150 kHz (200 kHz in the Gilbert variant).
* Largest step 75 ns: the 200 kHz line needs <= 1/(64 x 200 kHz) = 78 ns.
* Under mismatch every run of a sample keeps that sample's draw.
* Post: benches/leak.py (design review R1, R10, R11, R22, R23).
.include $ROOT/benches/board.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod.sp
.param exa=0 cci=0 ccq=0 lif=50k lqh=0 lqdc=0 ph1=0 ph2=0 ph3=0 ph4=0
Vdd vdd 0 {vdd}
xdut vdd 0 inp inn loip loin loqp loqn outp outn rakzdemod
xb inp inn loip loin loqp loqn outp outn rkz_board exc_a={exa} exc_f=101k
+ loi_f={lif} loq_hold={lqh} loq_dc={lqdc} cc_loi={cci} cc_loq={ccq}
+ loip_ph={ph1} loin_ph={ph2} loqp_ph={ph3} loqn_ph={ph4}
.option method=trap reltol=1e-5 vntol=1e-8
.control
save v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) i(vdd) v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
op
let vlot_op = v(xdut.vlot)
echo "vlot_op_v = $&vlot_op"
alterparam lqdc = $&vlot_op
destroy $curplot

* ---- the leak's line at INP: .ac of the leaking pin's generator to INP - INN, with
* 0.5 pF from that pin, at that mode's LO frequency and operating point
alterparam cci = 0.5p
reset
alter @v.xb.vloip[acmag] = 1
ac lin 1 50k 50k
let inj_loip_per_v = mag((v(inp) - v(inn)) / v(loip))
print inj_loip_per_v > leak_ac_s.txt
destroy $curplot
alterparam cci = 0
alterparam ccq = 0.5p
reset
alter @v.xb.vloqp[acmag] = 1
ac lin 1 50k 50k
let inj_loqp_per_v = mag((v(inp) - v(inn)) / v(loqp))
print inj_loqp_per_v > leak_ac_q.txt
destroy $curplot
alterparam ccq = 0
alterparam cci = 0.5p
alterparam lif = 100k
alterparam lqh = 1
reset
alter @v.xb.vloip[acmag] = 1
ac lin 1 100k 100k
let inj_gilbert_per_v = mag((v(inp) - v(inn)) / v(loip))
print inj_gilbert_per_v > leak_ac_g.txt
destroy $curplot

* ---- start phases: each LO generator started late in phase by its pin's lead (the
* board's loip_ph .. loqn_ph), found from the pin's own mean over its third LO period
* against its level (VLOB, VLOT): a residue r on a generator of peak a means r / a
* radians more delay. Two passes (the second from the first's phases) in each mode;
* the Gilbert variant's held LOQ generators carry no sine and keep phase 0.
alterparam cci = 0
set pins = ( loip loin loqp loqn )
set lvl  = ( vlob vlob vlot vlot )
* mode 1: the channel (four sines at 50 kHz); mode 2: the Gilbert variant
foreach mode 1 2
  if $mode = 1
    alterparam lif = 50k
    alterparam lqh = 0
    set npin = 4
  else
    alterparam lif = 100k
    alterparam lqh = 1
    set npin = 2
  end
  set ph = ( 0 0 0 0 )
  repeat 2
    alterparam ph1 = $ph[1]
    alterparam ph2 = $ph[2]
    alterparam ph3 = $ph[3]
    alterparam ph4 = $ph[4]
    reset
    * each driven generator's third period (peak, frequency and delay read back from
    * the board's source); the pre-run lasts to the latest one's end
    let tpre = 0
    foreach j 1 2 3 4
      if $j <= $npin
        set pn = $pins[$j]
        let sv = @v.xb.v{$pn}[sin]
        let tend = sv[3] + 3 / sv[2]
        if tend > tpre
          let tpre = tend
        end
      end
    end
    tran 25n $&tpre 0 75n
    foreach j 1 2 3 4
      set pn = $pins[$j]
      set ln = $lvl[$j]
      let q$j = $ph[$j]
      if $j <= $npin
        let sv = @v.xb.v{$pn}[sin]
        let w0 = sv[3] + 2 / sv[2]
        let w1 = sv[3] + 3 / sv[2]
        meas tran m_{$pn} avg v({$pn}) from=$&w0 to=$&w1
        meas tran b_{$pn} avg v(xdut.{$ln}) from=$&w0 to=$&w1
        let q$j = $ph[$j] + 180 / pi * (m_{$pn} - b_{$pn}) / sv[1]
      end
    end
    set ph = ( $&q1 $&q2 $&q3 $&q4 )
    destroy $curplot
  end
  if $mode = 1
    set s_ph = ( $ph )
  else
    set g_ph = ( $ph )
  end
end
echo "start phases, channel (deg): $s_ph"
echo "start phases, Gilbert variant (deg): $g_ph"

* ---- transients: one column a run: name, excitation, leak from LOIP, leak from LOQP,
* LOI frequency, LOQ held, stop time, time step and largest step
set run  = ( s_gain g_gain s_floor s_floor2 s_loi s_loq g_floor g_floor2 g_loi )
set exa  = ( 50u    50u    0       0        0     0     0       0        0     )
set cci  = ( 0      0      0       0        0.5p  0     0       0        0.5p  )
set ccq  = ( 0      0      0       0        0     0.5p  0       0        0     )
set lif  = ( 50k    100k   50k     50k      50k   50k   100k    100k     100k  )
set lqh  = ( 0      1      0       0        0     0     1       1        1     )
set mode = ( 1      2      1       1        1     1     2       2        2     )
set stop = ( 1.25m  1.25m  0.4m    0.4m     0.4m  0.4m  0.4m    0.4m     0.4m  )
set step = ( 25n    25n    25n     20n      25n   25n   25n     20n      25n   )
set smax = ( 75n    75n    75n     60n      75n   75n   75n     60n      75n   )
foreach k 1 2 3 4 5 6 7 8 9
  alterparam exa = $exa[$k]
  alterparam cci = $cci[$k]
  alterparam ccq = $ccq[$k]
  alterparam lif = $lif[$k]
  alterparam lqh = $lqh[$k]
  * each LO generator started at its pin's phase lead in this run's mode
  if $mode[$k] = 1
    set ph = ( $s_ph )
  else
    set ph = ( $g_ph )
  end
  alterparam ph1 = $ph[1]
  alterparam ph2 = $ph[2]
  alterparam ph3 = $ph[3]
  alterparam ph4 = $ph[4]
  reset
  tran $step[$k] $stop[$k] 0 $smax[$k]
  let idd = -i(vdd)
  wrdata leak_$run[$k].dat v(inp) v(inn) v(outp) v(outn) v(loip) v(loin) v(loqp) v(loqn) idd v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(xdut.pg) v(xdut.op) v(xdut.on)
  destroy $curplot
end
.endc
.end
