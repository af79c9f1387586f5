* rkz_lo for the benches: the LO logic (rtl/rkz_lo.sv, compiled by make vvp) in Icarus
* through d_cosim, between adc bridges on CLK and RSTN (threshold VDD/2) and dac
* bridges with 1 ns edges, which stand for the cells' outputs (the drivers, which are
* transistors, set the edges that the quad sees). The outputs swing from VSS to VDD.
* Icarus runs once in a process: a deck that holds this cell makes one transient.
.subckt rkz_lo VDD VSS CLK RSTN PH0 PH1 PH2 PH3 PHN0 PHN1 PHN2 PHN3 CREF
ain  [CLK RSTN] [dclk drstn] rkz_lo_in
.model rkz_lo_in adc_bridge in_low={vdd/2} in_high={vdd/2}
alo  [dclk drstn] [q3 q2 q1 q0 qn3 qn2 qn1 qn0 qc] rkz_lo_rtl
.model rkz_lo_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rkz_lo.vvp"]
aout [q3 q2 q1 q0 qn3 qn2 qn1 qn0 qc] [u3 u2 u1 u0 un3 un2 un1 un0 uc] rkz_lo_out
.model rkz_lo_out dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
Bph0  PH0  VSS V = v(VDD, VSS) * v(u0)
Bph1  PH1  VSS V = v(VDD, VSS) * v(u1)
Bph2  PH2  VSS V = v(VDD, VSS) * v(u2)
Bph3  PH3  VSS V = v(VDD, VSS) * v(u3)
Bphn0 PHN0 VSS V = v(VDD, VSS) * v(un0)
Bphn1 PHN1 VSS V = v(VDD, VSS) * v(un1)
Bphn2 PHN2 VSS V = v(VDD, VSS) * v(un2)
Bphn3 PHN3 VSS V = v(VDD, VSS) * v(un3)
Bcref CREF VSS V = v(VDD, VSS) * v(uc)
.ends rkz_lo
