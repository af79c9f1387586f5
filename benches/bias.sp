* bias: rkz_bias alone, loaded by rkz_pinbias and the board's 1 nF pin capacitors.
* Prints each level next to its target (the target formula evaluated on reference
* devices of the target's size at this corner and temperature), the NB contract
* current, supply and start-up currents, the supply rejection of VCMREF, the
* step response of the three level buffers, and the sag of each level while the pin
* capacitors charge from 0 V (the design review, R4).
*
* Figures (name = number):
*   nb_v vgm_v vlob_v vlot_v vcmref_v           levels at the operating point (V)
*   vgm_tgt_v vlob_tgt_v vlot_tgt_v vcmref_tgt_v targets (V)
*   vgm_err_mv vlob_err_mv vlot_err_mv vcmref_err_mv   level - target (mV), +/-30 allowed
*   inb_ua, inb_err_pct      current of a diode nfet_01v8 W=10 L=1 at NB (5 uA +/-10 %)
*   ibias_ua                 supply current of rkz_bias (budget 50 uA at tt)
*   istart_ua                start-up device's current once started (under 0.1 uA)
*   bias_alive               1 when NB carries 2.5 to 10 uA and every level is above 0.3 V
*   vcmref_dvdd_mv           VCMREF change for VDD 1.62 -> 1.98 V (under 20 mV)
*   vgm_ovs_pct (and vlob_, vlot_)             overshoot of a 0.1 uA reference step
*   vgm_sag_pct (and vlob_, vlot_)             largest |level - final| / final while the
*                                              pin capacitors charge from 0 V (under 1 %)
*
* Step of a level buffer: a 0.1 uA current step into its reference node (GGM, GLB,
* GLT inside the cell); the reference node itself rises with a time constant of a
* few ns, which softens the step a little.
*
* Everything here outside the two cells is the bench: ideal sources set the target
* devices' currents and source levels and copy NB and the start-up device's voltages.

Vdd  vdd 0 {vdd}
Vref vr  0 {vdd}

xbias vdd 0 nb vgm vlob vlot vcmref rkz_bias
xpin  inp inn loip loin loqp loqn vgm vlob vlot 0 rkz_pinbias

* board's coupling capacitors, far ends at the generators' DC (0 V); they start empty
Cinp  inp  0 1n
Cinn  inn  0 1n
Cloip loip 0 1n
Cloin loin 0 1n
Cloqp loqp 0 1n
Cloqn loqn 0 1n
.ic v(inp)=0 v(inn)=0 v(loip)=0 v(loin)=0 v(loqp)=0 v(loqn)=0

* target devices: diode-connected, bulk at 0, source at the level's offset
Vsgm  sgm 0 0.22
Igm   vr  ggm 30u
XTGM  ggm ggm sgm 0 sky130_fd_pr__nfet_01v8 w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
Vslb  slb 0 0.35
Ilb   vr  glb 15u
XTLB  glb glb slb 0 sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58
Vslt  slt 0 0.62
Ilt   vr  glt 15u
XTLT  glt glt slt 0 sky130_fd_pr__nfet_01v8 w=112 l=1 ad=32.48 as=32.48 pd=224.58 ps=224.58

* NB contract: a diode W=10 L=1 at NB, drain copied from NB (V_DS = V_GS), not loading NB
Enb   nbd 0 nb 0 1
XCNB  nbd nb 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up device XSU (nfet 1/1, drain PB, gate KS): a copy at the same voltages
Eks   ksc 0 xbias.ks 0 1
Epb   pbc 0 xbias.pb 0 1
XCSU  pbc ksc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test currents into the buffers' reference nodes (zero except in their own run)
Ijgm  0 xbias.ggm dc 0 ac 0 pulse(0 0 2u 1n 1n 1 2)
Ijlb  0 xbias.glb dc 0 ac 0 pulse(0 0 2u 1n 1n 1 2)
Ijlt  0 xbias.glt dc 0 ac 0 pulse(0 0 2u 1n 1n 1 2)

.control
* ---- operating point: levels, targets, currents
op
let nb_v = v(nb)
let vgm_v = v(vgm)
let vlob_v = v(vlob)
let vlot_v = v(vlot)
let vcmref_v = v(vcmref)
let vgm_tgt_v = v(ggm)
let vlob_tgt_v = v(glb)
let vlot_tgt_v = v(glt)
let vcmref_tgt_v = 1.17
let vgm_err_mv = (v(vgm) - v(ggm)) * 1000
let vlob_err_mv = (v(vlob) - v(glb)) * 1000
let vlot_err_mv = (v(vlot) - v(glt)) * 1000
let vcmref_err_mv = (v(vcmref) - 1.17) * 1000
let inb_ua = -i(enb) * 1e6
let inb_err_pct = (inb_ua / 5 - 1) * 100
let ibias_ua = -i(vdd) * 1e6
let istart_ua = -i(epb) * 1e6
let lo = v(nb)
if v(vgm) < lo
  let lo = v(vgm)
end
if v(vlob) < lo
  let lo = v(vlob)
end
if v(vlot) < lo
  let lo = v(vlot)
end
if v(vcmref) < lo
  let lo = v(vcmref)
end
let bias_alive = 0
if inb_ua > 2.5
  if inb_ua < 10
    if lo > 0.3
      let bias_alive = 1
    end
  end
end
echo "nb_v = $&nb_v"
echo "vgm_v = $&vgm_v"
echo "vlob_v = $&vlob_v"
echo "vlot_v = $&vlot_v"
echo "vcmref_v = $&vcmref_v"
echo "vgm_tgt_v = $&vgm_tgt_v"
echo "vlob_tgt_v = $&vlob_tgt_v"
echo "vlot_tgt_v = $&vlot_tgt_v"
echo "vcmref_tgt_v = $&vcmref_tgt_v"
echo "vgm_err_mv = $&vgm_err_mv"
echo "vlob_err_mv = $&vlob_err_mv"
echo "vlot_err_mv = $&vlot_err_mv"
echo "vcmref_err_mv = $&vcmref_err_mv"
echo "inb_ua = $&inb_ua"
echo "inb_err_pct = $&inb_err_pct"
echo "ibias_ua = $&ibias_ua"
echo "istart_ua = $&istart_ua"
echo "bias_alive = $&bias_alive"
set vgm0 = $&vgm_v
set vlob0 = $&vlob_v
set vlot0 = $&vlot_v
let vddv = v(vdd)
set vdd0 = $&vddv

* ---- supply rejection of VCMREF: VDD 1.62 -> 1.98 V at this corner's process and temperature
dc vdd 1.62 1.98 0.36
let vcmref_dvdd_mv = (v(vcmref)[1] - v(vcmref)[0]) * 1000
echo "vcmref_dvdd_mv = $&vcmref_dvdd_mv"
alter vdd dc = $vdd0

* ---- loop of each level buffer: measured in the frequency domain on the whole
* channel by the startup bench (vgm_pm_deg, vlob_pm_deg, vlot_pm_deg, goals in the
* configuration); this bench checks the same loops in the time domain (step below).

* ---- sag: the pin capacitors start at 0 V and charge through 1 Mohm (tau 1 ms)
tran 1u 5m 0 1u
meas tran gm_lo min v(vgm)
meas tran gm_hi max v(vgm)
meas tran lb_lo min v(vlob)
meas tran lb_hi max v(vlob)
meas tran lt_lo min v(vlot)
meas tran lt_hi max v(vlot)
meas tran inp_end find v(inp) at = 5m
let vgm_sag_pct = 100 * max(abs($vgm0 - gm_lo), abs(gm_hi - $vgm0)) / $vgm0
let vlob_sag_pct = 100 * max(abs($vlob0 - lb_lo), abs(lb_hi - $vlob0)) / $vlob0
let vlot_sag_pct = 100 * max(abs($vlot0 - lt_lo), abs(lt_hi - $vlot0)) / $vlot0
let pin_charged_pct = 100 * inp_end / $vgm0
echo "vgm_sag_pct = $&vgm_sag_pct"
echo "vlob_sag_pct = $&vlob_sag_pct"
echo "vlot_sag_pct = $&vlot_sag_pct"
echo "pin_charged_pct = $&pin_charged_pct"

* ---- step: 0.1 uA into each reference node at 2 us (about 10 mV), pins still charging
alter @ijgm[pulse] = [ 0 100n 2u 1n 1n 1 2 ]
alter @ijlb[pulse] = [ 0 100n 2u 1n 1n 1 2 ]
alter @ijlt[pulse] = [ 0 100n 2u 1n 1n 1 2 ]
tran 2n 6u 0 2n
meas tran gm_a find v(vgm) at = 1.99u
meas tran gm_b find v(vgm) at = 6u
meas tran gm_m max v(vgm) from = 2u to = 6u
meas tran lb_a find v(vlob) at = 1.99u
meas tran lb_b find v(vlob) at = 6u
meas tran lb_m max v(vlob) from = 2u to = 6u
meas tran lt_a find v(vlot) at = 1.99u
meas tran lt_b find v(vlot) at = 6u
meas tran lt_m max v(vlot) from = 2u to = 6u
let vgm_step_mv = (gm_b - gm_a) * 1000
let vlob_step_mv = (lb_b - lb_a) * 1000
let vlot_step_mv = (lt_b - lt_a) * 1000
let vgm_ovs_pct = 100 * (gm_m - gm_b) / (gm_b - gm_a)
let vlob_ovs_pct = 100 * (lb_m - lb_b) / (lb_b - lb_a)
let vlot_ovs_pct = 100 * (lt_m - lt_b) / (lt_b - lt_a)
echo "vgm_step_mv = $&vgm_step_mv"
echo "vlob_step_mv = $&vlob_step_mv"
echo "vlot_step_mv = $&vlot_step_mv"
echo "vgm_ovs_pct = $&vgm_ovs_pct"
echo "vlob_ovs_pct = $&vlob_ovs_pct"
echo "vlot_ovs_pct = $&vlot_ovs_pct"
.endc
.end
