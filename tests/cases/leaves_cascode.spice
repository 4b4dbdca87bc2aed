* The pair and a cut-down cascoded tail, in the form of the schematic netlists

.subckt alykvco_pair VDD LP LN TAIL
XMP1 LP LN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=240 nf=48 m=1
XMP2 LN LP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=240 nf=48 m=1
XMN1 LP LN TAIL TAIL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=120 nf=24 m=1
XMN2 LN LP TAIL TAIL sky130_fd_pr__nfet_01v8_lvt L=0.15 W=120 nf=24 m=1
.ends

.subckt alykvco_tail VDD VSS IREF EN ATRIM1 ATRIM0 TAIL NBIAS
XMRB NREF NREF SB VSS sky130_fd_pr__nfet_01v8 L=2 W=96 nf=4 m=10
XCF VSS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=28 nf=4 m=19
XMT TD NBIAS ST VSS sky130_fd_pr__nfet_01v8 L=2 W=96 nf=4 m=20
XRST VSS ST sky130_fd_pr__res_generic_po W=20 L=8.2 m=1
XMT0 TD NG0 ST0 VSS sky130_fd_pr__nfet_01v8 L=2 W=96 nf=4
+ m=5
XMC TAIL CASC TD VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 m=40
.ends
