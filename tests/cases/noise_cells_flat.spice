* The cells of bench noise
* rkz_core, extracted by Magic
.subckt rkz_core VDD VSS INP INN LOIP LOIN LOQP LOQN OP ON PG VCMS NB
X0 sp INP idp VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.5
X1 idp INP sp VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.5
X2 sn INN idn VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.5
X3 idn INN sn VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.29 as=1.74 ps=12.58 w=6 l=0.5
X4 sp net_n1_65_11_135 VSS sky130_fd_pr__res_high_po_1p41 l=6.5
X5 sn net_n1_65_11_135 VSS sky130_fd_pr__res_high_po_1p41 l=6.5
X6 VSS NB sp VSS sky130_fd_pr__nfet_01v8 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=1
X7 sn NB VSS VSS sky130_fd_pr__nfet_01v8 ad=1.0875 pd=7.79 as=1.0875 ps=7.79 w=7.5 l=1
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.175 pd=15.58 as=0 ps=0 w=7.5 l=1
X9 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=6.5
X10 x LOIP idp VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X20 ON LOQP x VSS sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.29 as=4.06 ps=28.58 w=14 l=1
X21 x LOQP ON VSS sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=2.03 ps=14.29 w=14 l=1
X22 OP LOQN x VSS sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.29 as=4.06 ps=28.58 w=14 l=1
X23 x LOQN OP VSS sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=2.03 ps=14.29 w=14 l=1
X24 OP LOQP y VSS sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14 l=1
X25 y LOQP OP VSS sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=2.03 ps=14.29 w=14 l=1
X26 ON LOQN y VSS sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.29 as=2.03 ps=14.29 w=14 l=1
X27 y LOQN ON VSS sky130_fd_pr__nfet_01v8 ad=2.03 pd=14.29
+ as=4.06 ps=28.58 w=14 l=1
X28 VSS LOQP VSS VSS sky130_fd_pr__nfet_01v8 ad=4.06 pd=28.58 as=0 ps=0 w=14 l=1
X30 net_n31_3_122_765 OP VDD sky130_fd_pr__res_high_po_0p35 l=26.32
X31 VDD VDD VDD sky130_fd_pr__res_high_po_0p35 l=26.32
X32 OP PG VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=7.25 pd=50.29 as=14.5 ps=100.58 w=50 l=8
X33 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=14.5 pd=100.58 as=0 ps=0 w=50 l=8
X34 ON VCMS sky130_fd_pr__cap_mim_m3_1 l=25 w=20
C0 sp VSS 1.21f
C1 OP ON 0.52f
C2 x VSS 3.3f
.ends rkz_core
