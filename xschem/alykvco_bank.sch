v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} -600 -220 0 0 {name=p_LP lab=LP}
C {devices/iopin.sym} -600 -180 0 0 {name=p_LN lab=LN}
C {devices/ipin.sym} -600 -140 0 0 {name=p_B3 lab=B3}
C {devices/ipin.sym} -600 -100 0 0 {name=p_B2 lab=B2}
C {devices/ipin.sym} -600 -60 0 0 {name=p_B1 lab=B1}
C {devices/ipin.sym} -600 -20 0 0 {name=p_B0 lab=B0}
T {bit buffers} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -430 0 0 {name=MI3P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l1 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 20 -460 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -430 0 0 {name=l3 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -330 0 0 {name=MI3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -360 0 0 {name=l5 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -330 0 0 {name=l7 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -430 0 0 {name=MJ3P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l9 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 220 -460 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -430 0 0 {name=l11 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -330 0 0 {name=MJ3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l13 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -330 0 0 {name=l15 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -430 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l17 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 520 -460 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l19 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -330 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l21 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -330 0 0 {name=l23 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -430 0 0 {name=MJ2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l25 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 720 -460 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -430 0 0 {name=l27 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -330 0 0 {name=MJ2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -360 0 0 {name=l29 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -330 0 0 {name=l31 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -430 0 0 {name=MI1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l33 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 1020 -460 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -430 0 0 {name=l35 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -330 0 0 {name=MI1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=l37 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l39 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -430 0 0 {name=MJ1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l41 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1220 -460 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -430 0 0 {name=l43 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -330 0 0 {name=MJ1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -360 0 0 {name=l45 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 -330 0 0 {name=l47 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -430 0 0 {name=MI0P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l49 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} 1520 -460 0 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -430 0 0 {name=l51 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -330 0 0 {name=MI0N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -360 0 0 {name=l53 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} 1520 -300 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1480 -330 0 0 {name=l55 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 1520 -330 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -430 0 0 {name=MJ0P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l57 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 1720 -460 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -430 0 0 {name=l59 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -330 0 0 {name=MJ0N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -360 0 0 {name=l61 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -330 0 0 {name=l63 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {units: bit k has 2^k units, each a MIM pair with a floating switch} 0 -130 0 0 0.3 0.3 {}
T {off-node bias: each bit has a divider from its inverted input, and both switch nodes hang from it} 2000 -130 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CA3[7:0] model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l65 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 0 30 0 0 {name=l66 sig_type=std_logic lab=SA3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=CB3[7:0] model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l67 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 500 30 0 0 {name=l68 sig_type=std_logic lab=SB3}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MS3A[3:0] L=0.15 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l69 sig_type=std_logic lab=SA3}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l70 sig_type=std_logic lab=SB3}
C {devices/lab_pin.sym} 980 0 0 0 {name=l71 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MS3B[3:0] L=0.15 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l73 sig_type=std_logic lab=SB3}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l74 sig_type=std_logic lab=SA3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l75 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RA3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l77 sig_type=std_logic lab=SA3}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l78 sig_type=std_logic lab=VM3}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RB3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l80 sig_type=std_logic lab=SB3}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l81 sig_type=std_logic lab=VM3}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=RU3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l83 sig_type=std_logic lab=BN3}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l84 sig_type=std_logic lab=VM3}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3200 0 0 0 {name=RL3 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l86 sig_type=std_logic lab=VM3}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {4.5 x 4.5 um, 44 fF a side, so a unit steps the tank by about 18 fF differential and a band by 9 to 28 MHz on the extracted core} 60 -20 0 0 0.2 0.2 {}
T {4.45 um: with their wiring, bit 2's four units add about four times bit 0 on the extraction} 60 180 0 0 0.2 0.2 {}
T {4.55 um: about twice bit 0 with its wiring} 60 380 0 0 0.2 0.2 {}
T {4.8 um: bit 0's wiring is as long as bit 3's, so its off unit holds back more of its step, which a larger unit makes up} 60 580 0 0 0.2 0.2 {}
T {W 20, nf 5: Ron near 32 Ohm at typical, so the on units cost the tank 4.7% at band 15 there (6.3% at slow)} 1060 -20 0 0 0.2 0.2 {}
T {the same switch turned round: half of each bit has its drain on the LN side, so LP and LN carry equal diffusion} 1560 -20 0 0 0.2 0.2 {}
T {W 0.35, L 60: about 60 kOhm (51 at res low), so the off bits load the tank by under 5%} 2060 -20 0 0 0.2 0.2 {}
T {equal halves: VDD/2 when off keeps the swing between 0 and 1.8 V, 0 when on for full gate drive} 2860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CA2[3:0] model=cap_mim_m3_1 W=4.45 L=4.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l89 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 0 230 0 0 {name=l90 sig_type=std_logic lab=SA2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 200 0 0 {name=CB2[3:0] model=cap_mim_m3_1 W=4.45 L=4.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 170 0 0 {name=l91 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 500 230 0 0 {name=l92 sig_type=std_logic lab=SB2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MS2A[1:0] L=0.15 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l93 sig_type=std_logic lab=SA2}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l94 sig_type=std_logic lab=SB2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l95 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MS2B[1:0] L=0.15 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l97 sig_type=std_logic lab=SB2}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l98 sig_type=std_logic lab=SA2}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l99 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 200 0 0 {name=RA2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l101 sig_type=std_logic lab=SA2}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l102 sig_type=std_logic lab=VM2}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=RB2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l104 sig_type=std_logic lab=SB2}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l105 sig_type=std_logic lab=VM2}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 200 0 0 {name=RU2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 170 0 0 {name=l107 sig_type=std_logic lab=BN2}
C {devices/lab_pin.sym} 2800 230 0 0 {name=l108 sig_type=std_logic lab=VM2}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3200 200 0 0 {name=RL2 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 170 0 0 {name=l110 sig_type=std_logic lab=VM2}
C {devices/lab_pin.sym} 3200 230 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CA1[1:0] model=cap_mim_m3_1 W=4.55 L=4.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l113 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 0 430 0 0 {name=l114 sig_type=std_logic lab=SA1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 400 0 0 {name=CB1[1:0] model=cap_mim_m3_1 W=4.55 L=4.55 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 370 0 0 {name=l115 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 500 430 0 0 {name=l116 sig_type=std_logic lab=SB1}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MS1A L=0.15 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l117 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l118 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 980 400 0 0 {name=l119 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MS1B L=0.15 W=20 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 0 {name=l121 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l122 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l123 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1520 400 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 400 0 0 {name=RA1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l125 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l126 sig_type=std_logic lab=VM1}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 400 0 0 {name=RB1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l128 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l129 sig_type=std_logic lab=VM1}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 400 0 0 {name=RU1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 370 0 0 {name=l131 sig_type=std_logic lab=BN1}
C {devices/lab_pin.sym} 2800 430 0 0 {name=l132 sig_type=std_logic lab=VM1}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3200 400 0 0 {name=RL1 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 370 0 0 {name=l134 sig_type=std_logic lab=VM1}
C {devices/lab_pin.sym} 3200 430 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CA0 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l137 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 0 630 0 0 {name=l138 sig_type=std_logic lab=SA0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 600 0 0 {name=CB0 model=cap_mim_m3_1 W=4.8 L=4.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 570 0 0 {name=l139 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 500 630 0 0 {name=l140 sig_type=std_logic lab=SB0}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MS0A L=0.15 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l141 sig_type=std_logic lab=SA0}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l142 sig_type=std_logic lab=SB0}
C {devices/lab_pin.sym} 980 600 0 0 {name=l143 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MS0B L=0.15 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l145 sig_type=std_logic lab=SB0}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l146 sig_type=std_logic lab=SA0}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l147 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=RA0 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l149 sig_type=std_logic lab=SA0}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l150 sig_type=std_logic lab=VM0}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 600 0 0 {name=RB0 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l152 sig_type=std_logic lab=SB0}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l153 sig_type=std_logic lab=VM0}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 600 0 0 {name=RU0 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l155 sig_type=std_logic lab=BN0}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l156 sig_type=std_logic lab=VM0}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3200 600 0 0 {name=RL0 W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 570 0 0 {name=l158 sig_type=std_logic lab=VM0}
C {devices/lab_pin.sym} 3200 630 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {one unit: two W 10 halves of opposite orientation, the width and diffusion of one unit switch} 1060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 800 0 0 {name=CAD model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 0 0 {name=l161 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 0 830 0 0 {name=l162 sig_type=std_logic lab=SAD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 800 0 0 {name=CBD model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 770 0 0 {name=l163 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 500 830 0 0 {name=l164 sig_type=std_logic lab=SBD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MSDA L=0.15 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l165 sig_type=std_logic lab=SAD}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l166 sig_type=std_logic lab=SBD}
C {devices/lab_pin.sym} 980 800 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=MSDB L=0.15 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l169 sig_type=std_logic lab=SBD}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l170 sig_type=std_logic lab=SAD}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 800 0 0 {name=RAD W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 770 0 0 {name=l173 sig_type=std_logic lab=SAD}
C {devices/lab_pin.sym} 2000 830 0 0 {name=l174 sig_type=std_logic lab=VMD}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 800 0 0 {name=RBD W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 770 0 0 {name=l176 sig_type=std_logic lab=SBD}
C {devices/lab_pin.sym} 2400 830 0 0 {name=l177 sig_type=std_logic lab=VMD}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 800 0 0 {name=RUD W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 770 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2800 830 0 0 {name=l180 sig_type=std_logic lab=VMD}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3200 800 0 0 {name=RLD W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 770 0 0 {name=l182 sig_type=std_logic lab=VMD}
C {devices/lab_pin.sym} 3200 830 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {pull-downs: W 1, about 2 kOhm, take an enabled bit's switch nodes to VSS within a few ns, where the 90 kOhm of the ties alone take about 45 ns} 3600 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=MPA3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -30 0 0 {name=lpd900 sig_type=std_logic lab=SA3}
C {devices/lab_pin.sym} 3620 30 0 0 {name=lpd901 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 0 0 0 {name=lpd902 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 3620 0 0 0 {name=lpd903 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 0 0 0 {name=MPB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -30 0 0 {name=lpd904 sig_type=std_logic lab=SB3}
C {devices/lab_pin.sym} 4020 30 0 0 {name=lpd905 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3980 0 0 0 {name=lpd906 sig_type=std_logic lab=G3}
C {devices/lab_pin.sym} 4020 0 0 0 {name=lpd907 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MPA2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 170 0 0 {name=lpd908 sig_type=std_logic lab=SA2}
C {devices/lab_pin.sym} 3620 230 0 0 {name=lpd909 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 200 0 0 {name=lpd910 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 3620 200 0 0 {name=lpd911 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MPB2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 170 0 0 {name=lpd912 sig_type=std_logic lab=SB2}
C {devices/lab_pin.sym} 4020 230 0 0 {name=lpd913 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3980 200 0 0 {name=lpd914 sig_type=std_logic lab=G2}
C {devices/lab_pin.sym} 4020 200 0 0 {name=lpd915 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 400 0 0 {name=MPA1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 370 0 0 {name=lpd916 sig_type=std_logic lab=SA1}
C {devices/lab_pin.sym} 3620 430 0 0 {name=lpd917 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 400 0 0 {name=lpd918 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 3620 400 0 0 {name=lpd919 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 400 0 0 {name=MPB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 370 0 0 {name=lpd920 sig_type=std_logic lab=SB1}
C {devices/lab_pin.sym} 4020 430 0 0 {name=lpd921 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3980 400 0 0 {name=lpd922 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 4020 400 0 0 {name=lpd923 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=MPA0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 570 0 0 {name=lpd924 sig_type=std_logic lab=SA0}
C {devices/lab_pin.sym} 3620 630 0 0 {name=lpd925 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 600 0 0 {name=lpd926 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 3620 600 0 0 {name=lpd927 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 600 0 0 {name=MPB0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 570 0 0 {name=lpd928 sig_type=std_logic lab=SB0}
C {devices/lab_pin.sym} 4020 630 0 0 {name=lpd929 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3980 600 0 0 {name=lpd930 sig_type=std_logic lab=G0}
C {devices/lab_pin.sym} 4020 600 0 0 {name=lpd931 sig_type=std_logic lab=VSS}
T {dummy unit, always off, completes the 4 x 4 array} 60 780 0 0 0.2 0.2 {}
T {divider from VDD, the dummy stays at the off level} 2860 780 0 0 0.2 0.2 {}
T {tank wiring} 0 1100 0 0 0.3 0.3 {}
C {devices/capa.sym} 1000 1200 0 0 {name=CWP m=1 value=100f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l189 sig_type=std_logic lab=LP}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l190 sig_type=std_logic lab=VSS}
T {tank wiring estimate for schematic runs; the extraction carries about 340 fF a side} 1060 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1200 0 0 {name=CWN m=1 value=100f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=l191 sig_type=std_logic lab=LN}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l192 sig_type=std_logic lab=VSS}
