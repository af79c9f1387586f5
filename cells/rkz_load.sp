* rkz_load: resistor loads in parallel with PMOS bleed sources, and the CM sense.
* R_L carries about 25 % of the 30 uA per side at tt, the bleed the rest, so R_L can be
* large (gain) with the output CM at VCMREF (about 1.16 V) inside a 1.62 V supply.
* The resistors sit over an n-well tied to VDD (their body terminal), so the cell
* needs no VSS.
.subckt rkz_load VDD OP ON PG VCMS
* loads: 86.0 kohm res_high_po (w = 1.41 for matching; same material as R_DEG),
* each as ten equal 36.11 um stripes in series, as drawn (each stripe has its own
* contact heads, 278 ohm, so the schematic holds the same ten units). 86 kohm sets
* the gain with Gm (rkz_gm) and carries (VDD - V_CM)/R_L: 7.4 uA of the 30 uA a side
* at tt (the bleeds carry the rest; their share, 75 % at tt, moves with the supply).
XRLP1 VDD   RLP1  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLP2 RLP1  RLP2  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLP3 RLP2  RLP3  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLP4 RLP3  RLP4  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLP5 RLP4  RLP5  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLP6 RLP5  RLP6  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLP7 RLP6  RLP7  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLP8 RLP7  RLP8  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLP9 RLP8  RLP9  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLP10 RLP9  OP    VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLN1 VDD   RLN1  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLN2 RLN1  RLN2  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLN3 RLN2  RLN3  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLN4 RLN3  RLN4  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLN5 RLN4  RLN5  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLN6 RLN5  RLN6  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLN7 RLN6  RLN7  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLN8 RLN7  RLN8  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLN9 RLN8  RLN9  VDD sky130_fd_pr__res_high_po_1p41 l=36.11
XRLN10 RLN9  ON    VDD sky130_fd_pr__res_high_po_1p41 l=36.11
* bleeds: pfet_01v8_lvt (design review R6: pfet_01v8's V_T leaves no room for the
* CMFB OTA at ss, 1.62 V, -10 C). W/L = 150 keeps them in moderate inversion, V_SDsat
* near 0.1 V at the 35 uA a side that slow transistors with low res draw: the output
* keeps its swing up to VDD - 0.1 V (the 1 dB point at ss and at that crossing; a
* first cut of W/L = 25 compressed at 41 mV there). L = 4: the lower r_o costs
* about 0.5 dB of gain against L = 8, which R_DEG (rkz_gm) makes up.
* 2,400 um^2 each (R7: lvt pair mismatch reaches the input as DC offset).
XMBP OP  PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=4 ad=174 as=174 pd=1200.58 ps=1200.58
XMBN ON  PG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=600 l=4 ad=174 as=174 pd=1200.58 ps=1200.58
* CM sense: 1 Mohm each (2 Mohm across the outputs, 3 % of R_L's conductance),
* w = 0.35 (minimum) to keep the area near 350 um^2
XRCP OP  VCMS VDD sky130_fd_pr__res_high_po_0p35 l=1000
XRCN ON  VCMS VDD sky130_fd_pr__res_high_po_0p35 l=1000
* feed-forward caps across R_CM: VCMS follows the output CM above 160 kHz with no
* R_CM*C_par pole in the CMFB loop (design review R9)
XCFP OP  VCMS sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XCFN ON  VCMS sky130_fd_pr__cap_mim_m3_1 w=20 l=25
.ends rkz_load
