* A small flat core in the form of Magic's extraction, for the grouping tests

.subckt core VDD VSS LP LN VTUNE VBIAS IREF EN ATRIM1 ATRIM0 B3 B2 B1 B0 NBIAS
X0 LP LN VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.35 m=48
X1 TAIL LP LN TAIL sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=10.6
+ as=0.8 ps=5.3 w=5 l=0.15 m=24
X2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 m=80
X3 a_1_2# EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X4 NBIAS a_1_2# VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 a_7_7# a_8_8# a_9_9# VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=20
X6 a_8_8# B3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X7 LP a_7_7# sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
X8 SAD VSS a_5_5# VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X9 LN a_5_5# sky130_fd_pr__cap_mim_m3_1 l=4.5 w=4.5
X10 VTUNE GP VTUNE VTUNE sky130_fd_pr__nfet_01v8 w=6 l=0.8 m=10
X11 GP VBIAS VSS sky130_fd_pr__res_high_po_0p69 l=5.33
X12 LP GP sky130_fd_pr__cap_mim_m3_1 l=32 w=32
X13 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=16
C0 LP VSS 12.5f
.ends
