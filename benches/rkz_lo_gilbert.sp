* rkz_lo for the clocked Gilbert variant: the bench's own sources in place of the LO
* logic (no logic runs): PH0 a 100 kHz square from gil_td (PHN0 its complement), so the
* bottom layer commutates at 100 kHz, and PH2 held high (PHN2 low), so the top layer is
* static. 1 ns edges, VSS to VDD, as the logic's wrapper (benches/rkz_lo.sp). The other
* outputs are held low.
.subckt rkz_lo VDD VSS CLK RSTN PH0 PH1 PH2 PH3 PHN0 PHN1 PHN2 PHN3 CREF gil_td=2.5u
Vg0   g0 VSS PULSE(0 1 {gil_td} 1n 1n 4.999u 10u)
Bph0  PH0  VSS V = v(VDD, VSS) * v(g0)
Bphn0 PHN0 VSS V = v(VDD, VSS) * (1 - v(g0))
Bph2  PH2  VSS V = v(VDD, VSS)
Rphn2 PHN2 VSS 1
Rph1  PH1  VSS 1
Rph3  PH3  VSS 1
Rphn1 PHN1 VSS 1
Rphn3 PHN3 VSS 1
Rcref CREF VSS 1
.ends rkz_lo
