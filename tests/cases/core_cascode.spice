* A small flat core with a cascoded tail, in the form of Magic's extraction

.subckt alykvco_core VDD VSS LP LN VTUNE VBIAS IREF EN ATRIM1 ATRIM0 B3 B2 B1 B0 NBIAS
X0 LP LN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.35 M=48
X1 VDD LP LN VDD sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.35 M=48
X2 TAIL LP LN TAIL sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15 M=24
X3 LP LN TAIL TAIL sky130_fd_pr__nfet_01v8_lvt ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15 M=24
X4 TD CASC TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10.6
+ as=0.8 ps=5.3 w=5 l=0.15 M=160
X5 a_1_1# NBIAS TD VSS sky130_fd_pr__nfet_01v8 ad=3.5 pd=24.3 as=3.5 ps=24.3 w=24 l=2 M=80
X6 TD a_2_2# a_3_3# VSS sky130_fd_pr__nfet_01v8 ad=3.5 pd=24.3 as=3.5 ps=24.3 w=24 l=2 M=40
X7 a_4_4# a_5_5# TD VSS sky130_fd_pr__nfet_01v8 ad=3.5 pd=24.3 as=3.5 ps=24.3 w=24 l=2 M=20
X8 TD TD a_6_6# VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X9 VSS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.0 pd=7.3 as=1.0 ps=7.3 w=7 l=8 M=76
X10 a_2_2# ATRIM1 NBIAS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15 M=4
X11 VSS a_1_1# sky130_fd_pr__res_generic_po w=20 l=8.2
X12 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 ad=3.5 pd=24.3 as=3.5 ps=24.3 w=24 l=2 M=4
X13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 M=16
.ends
