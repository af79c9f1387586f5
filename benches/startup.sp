* startup: bias start-up of the whole channel with the board attached (the design
* review, R4). VDD ramps from 0 to {vdd} in 1 us at t = 0, and the run goes on for
* 30 ms so that the pins (1 Mohm into the board's coupling network, slowest time
* constant about 3.8 ms on the inputs) reach their final DC; a second run ramps VDD
* in 100 us and lasts 3 ms (the bias outputs only). The excitation (100 kHz) and the
* LO (50 kHz) run throughout, as in the application.
* Post: benches/startup.py reads startup_1us.dat and startup_100us.dat and prints
* t_start_us, t_start_100us_us and t_ready_ms, after a bias-alive check.
* The operating point at t = 0 has VDD = 0: every self-biased loop starts dead, so
* the start-up circuit is exercised.
* Last, at full supply, the loop gain of each buffered bias level (VGM, VLOB, VLOT:
* feedback amplifiers, design review R4) from its closed-loop transfer: a test
* current into the buffer's reference node, T = H / (1 - H) with H = V(level) /
* V(reference); written to startup_loop_*.txt, and the post script fails when a
* buffer's phase margin is below 55 deg (each feedback amplifier's stability is shown).
.include $ROOT/benches/board.sp
.include $ROOT/cells/rkz_core.sp
.include $ROOT/cells/rakzdemod.sp

.param tramp=1u v0=0
Vdd vdd 0 PWL(0 {v0} {tramp} {vdd})
* the corner's supply, read back for the loop-gain runs at full supply
Vref vref 0 {vdd}
* test currents into the level buffers' reference nodes (zero but in their own .ac)
Ijgm 0 xdut.xbias.ggm dc 0 ac 0
Ijlb 0 xdut.xbias.glb dc 0 ac 0
Ijlt 0 xdut.xbias.glt dc 0 ac 0
xdut vdd 0 inp inn loip loin loqp loqn outp outn rakzdemod
xb   inp inn loip loin loqp loqn outp outn rkz_board

.control
save v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(inp) v(inn) v(loip) v(loin) v(loqp) v(loqn)
tran 1u 30m
wrdata startup_1us.dat v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref) v(inp) v(inn) v(loip) v(loin) v(loqp) v(loqn)
alterparam tramp=100u
reset
save v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref)
tran 1u 3m
wrdata startup_100us.dat v(xdut.nb) v(xdut.vgm) v(xdut.vlob) v(xdut.vlot) v(xdut.vcmref)
* ---- loop gain of each level buffer, at full supply
save all
op
let vs = v(vref)
set vsup = $&vs
alterparam v0=$vsup
reset
op
echo "loops_nb_v = $&v(xdut.nb)"
alter ijgm ac = 1
ac dec 50 1k 1g
let h = v(xdut.vgm) / v(xdut.xbias.ggm)
let tm = mag(h / (1 - h))
let tp = 180 / pi * cph(h / (1 - h))
meas ac fu_gm when tm = 1 fall = 1
meas ac ph_gm find tp at = fu_gm
let vgm_pm_deg = 180 + ph_gm
let vgm_fu_mhz = fu_gm / 1e6
let vgm_t0_db = db(tm[0])
echo "vgm_pm_deg = $&vgm_pm_deg"
echo "vgm_fu_mhz = $&vgm_fu_mhz"
echo "vgm_loopgain_db = $&vgm_t0_db"
print vgm_pm_deg vgm_fu_mhz > startup_loop_vgm.txt
alter ijgm ac = 0
alter ijlb ac = 1
ac dec 50 1k 1g
let h = v(xdut.vlob) / v(xdut.xbias.glb)
let tm = mag(h / (1 - h))
let tp = 180 / pi * cph(h / (1 - h))
meas ac fu_lb when tm = 1 fall = 1
meas ac ph_lb find tp at = fu_lb
let vlob_pm_deg = 180 + ph_lb
let vlob_fu_mhz = fu_lb / 1e6
let vlob_t0_db = db(tm[0])
echo "vlob_pm_deg = $&vlob_pm_deg"
echo "vlob_fu_mhz = $&vlob_fu_mhz"
echo "vlob_loopgain_db = $&vlob_t0_db"
print vlob_pm_deg vlob_fu_mhz > startup_loop_vlob.txt
alter ijlb ac = 0
alter ijlt ac = 1
ac dec 50 1k 1g
let h = v(xdut.vlot) / v(xdut.xbias.glt)
let tm = mag(h / (1 - h))
let tp = 180 / pi * cph(h / (1 - h))
meas ac fu_lt when tm = 1 fall = 1
meas ac ph_lt find tp at = fu_lt
let vlot_pm_deg = 180 + ph_lt
let vlot_fu_mhz = fu_lt / 1e6
let vlot_t0_db = db(tm[0])
echo "vlot_pm_deg = $&vlot_pm_deg"
echo "vlot_fu_mhz = $&vlot_fu_mhz"
echo "vlot_loopgain_db = $&vlot_t0_db"
print vlot_pm_deg vlot_fu_mhz > startup_loop_vlot.txt
alter ijlt ac = 0
.endc
.end
