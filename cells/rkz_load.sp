* rkz_load: resistor loads in parallel with PMOS bleed sources, and the CM sense.
* R_L carries about 30 % of the 30 uA per side, the bleed the other 70 %, so R_L can be
* large (gain) with the output CM at VCMREF (about 1.15 V) inside a 1.62 V supply.
* The resistors sit over an n-well tied to VDD (their body terminal), so the cell
* needs no VSS.
.subckt rkz_load VDD OP ON PG VCMS
* loads: 78 kohm res_high_po, w = 1.41 for matching; same material as R_DEG
XRLP VDD OP  VDD sky130_fd_pr__res_high_po w=1.41 l=372
XRLN VDD ON  VDD sky130_fd_pr__res_high_po w=1.41 l=372
* bleeds: pfet_01v8_lvt (design review R6: pfet_01v8's V_T leaves no room for the
* CMFB OTA at ss, 1.62 V, -10 C); W/L = 25 puts V_SG near 0.66 V (tt) / 0.79 V (ss)
* and V_SDsat near 0.15 V; 1,600 um^2 each (R7: lvt pair mismatch reaches the input
* about x1.2 as DC offset, about 1.4 mV 3 sigma at this area); L = 8 for r_o >> R_L
XMBP OP  PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=8 ad=58 as=58 pd=400.58 ps=400.58
XMBN ON  PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=8 ad=58 as=58 pd=400.58 ps=400.58
* CM sense: 1 Mohm each (2 Mohm across the outputs, 3 % of R_L's conductance),
* w = 0.35 (minimum) to keep the area near 350 um^2
XRCP OP  VCMS VDD sky130_fd_pr__res_high_po w=0.35 l=1000
XRCN ON  VCMS VDD sky130_fd_pr__res_high_po w=0.35 l=1000
* feed-forward caps across R_CM: VCMS follows the output CM above 160 kHz with no
* R_CM*C_par pole in the CMFB loop (design review R9)
XCFP OP  VCMS sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XCFN ON  VCMS sky130_fd_pr__cap_mim_m3_1 w=20 l=25
.ends rkz_load
