* rkz_buf: NMOS source-follower output buffer, one per side.
* Drives 2 pF || 1 Mohm off chip at DC to 20 kHz.
.subckt rkz_buf VDD VSS IN OUT NB
* follower: nfet_01v8_lvt (design review R8) for a low V_GS (about 0.6 V with body
* effect), so OUT stays above the sink's headroom at the lowest IF swing;
* 8 um^2 (R7: >= 4 um^2, about 0.7 mV 3 sigma at the input)
XM1 VDD IN  OUT VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sink: 2 NB units = 10 uA; V_DSsat about 0.08 V (R8: <= 0.1 V)
XM2 OUT NB  VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends rkz_buf
