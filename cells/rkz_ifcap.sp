* rkz_ifcap: MIM capacitor across the outputs: the IF filter.
* With R_eff about 75 kohm a side and the 5 pF Miller caps, 2*C_IF + 5 pF about 160 pF
* a side puts the differential pole near 13 kHz: the 199/201 kHz products fall to
* about 6 % at ss (design review R8: at most 10 %; the residue adds to the swing that
* sets the 1 dB point), the 1 kHz IF passes. Six 12.85 pF plates, three each way
* round, so each output sees the same bottom-plate parasitic.
.subckt rkz_ifcap OP ON
XC1 OP ON sky130_fd_pr__cap_mim_m3_1 w=80 l=80
XC2 ON OP sky130_fd_pr__cap_mim_m3_1 w=80 l=80
XC3 OP ON sky130_fd_pr__cap_mim_m3_1 w=80 l=80
XC4 ON OP sky130_fd_pr__cap_mim_m3_1 w=80 l=80
XC5 OP ON sky130_fd_pr__cap_mim_m3_1 w=80 l=80
XC6 ON OP sky130_fd_pr__cap_mim_m3_1 w=80 l=80
.ends rkz_ifcap
