v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -300 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -600 -260 0 0 {name=p_VSS lab=VSS}
C {devices/iopin.sym} -600 -220 0 0 {name=p_IREF lab=IREF}
C {devices/ipin.sym} -600 -180 0 0 {name=p_EN lab=EN}
C {devices/ipin.sym} -600 -140 0 0 {name=p_ATRIM1 lab=ATRIM1}
C {devices/ipin.sym} -600 -100 0 0 {name=p_ATRIM0 lab=ATRIM0}
C {devices/iopin.sym} -600 -60 0 0 {name=p_TAIL lab=TAIL}
C {devices/opin.sym} -600 -20 0 0 {name=p_NBIAS lab=NBIAS}
T {reference} 0 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=MPR L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l1 sig_type=std_logic lab=REPLICA}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=REPLICA}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {one finger of the PMOS pair at about its current
density, so REPLICA sits one pair Vsg below VDD} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -450 0 0 {name=RR W=0.35 L=34 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -480 0 1 {name=l5 sig_type=std_logic lab=REPLICA}
C {devices/lab_pin.sym} 0 -420 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {about 36 kOhm, 26 to 44 uA over the corners} 60 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=MR1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l8 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l9 sig_type=std_logic lab=RMID}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 sig_type=std_logic lab=REPLICA}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {stands in for the NMOS pair, so RMID follows the
DC level of TAIL and MR2 works near the tail Vds} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MR2 L=2 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l12 sig_type=std_logic lab=RMID}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l13 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {one mirror unit, 100 uA. L 2 cuts its 1/f noise
by about 11 dB against L 0.5, and W/L 48 leaves a Vdsat
near 0.13 V, so that with its degeneration it stays
saturated under the cascode at slow before the tank
starts} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 0 0 0 {name=RSR W=1 L=12.3 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l16 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 0 30 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {600 Ohm, 60 mV: the degeneration of one unit, as
much as leaves the units saturated under the
cascode at slow. Every leg has its share, so the
ratios hold} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MN2 L=2 W=96 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l18 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l19 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l20 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l21 sig_type=std_logic lab=VSS}
T {copy of the reference for the PMOS mirror} 360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 0 0 0 {name=RSN W=1 L=12.3 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l22 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 300 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP1 L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l24 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l26 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP2 L=1 W=20 nf=2 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l28 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l30 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l31 sig_type=std_logic lab=VDD}
T {ten times MP1: 1 mA into MRB} 660 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MRB L=2 W=96 nf=4 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l32 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l33 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l34 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {ten units at 1 mA: NREF sits at the unit's gate
voltage behind about 150 Ohm, so the bypass settles
the filtered gates within about 10 ns} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 0 0 0 {name=RSB W=10 L=12.3 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l36 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 600 30 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {cascode bias and enable} 1000 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -600 0 0 {name=MPC L=0.35 W=5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l38 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l40 sig_type=std_logic lab=REPLICA}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l41 sig_type=std_logic lab=VDD}
T {six copies of the replica current, about 200 uA,
so that VC sits behind a low impedance} 1060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -450 0 0 {name=MCB L=0.15 W=5 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l42 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1020 -420 0 0 {name=l43 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l44 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {near the cascode's current density, so the tail
drain sits near the drop across RCB} 1060 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -300 0 0 {name=RCB W=0.69 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l46 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {about 1 kOhm: tail drain near 0.26 V at slow once
the tank runs, ratiometric with REPLICA} 1060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -150 0 0 {name=MCP L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l49 sig_type=std_logic lab=CASC}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l50 sig_type=std_logic lab=CASCF}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l51 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {passes the filtered cascode bias while EN is high.
Wide, so that its own noise on CASC stays small} 1060 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MCN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l53 sig_type=std_logic lab=CASC}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l55 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {holds the cascode, and so the tail, off while EN is low} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -600 0 0 {name=RC1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -630 0 1 {name=l57 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1300 -570 0 1 {name=l58 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1400 -600 0 0 {name=RC2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -630 0 1 {name=l60 sig_type=std_logic lab=C1}
C {devices/lab_pin.sym} 1400 -570 0 1 {name=l61 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1500 -600 0 0 {name=RC3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -630 0 1 {name=l63 sig_type=std_logic lab=C2}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=l64 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1600 -600 0 0 {name=RC4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 -630 0 1 {name=l66 sig_type=std_logic lab=C3}
C {devices/lab_pin.sym} 1600 -570 0 1 {name=l67 sig_type=std_logic lab=CASCF}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {about 210 kOhm with CC: 120 kHz} 1660 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=CC L=8 W=28 nf=4 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l71 sig_type=std_logic lab=CASCF}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {gate capacitor, about 6 pF. It stays charged while
EN is low, so the cascode gates take their charge
from it at EN} 1360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -150 0 0 {name=MBC L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -180 0 0 {name=l73 sig_type=std_logic lab=CASCF}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l74 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l75 sig_type=std_logic lab=BYP}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {shorts the cascode filter with the tail's} 1360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l77 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 150 0 0 {name=l79 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l81 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 250 0 0 {name=l83 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {gate filter and bypass} 2000 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -600 0 0 {name=RF1 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -630 0 1 {name=l85 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 2000 -570 0 1 {name=l86 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1980 -600 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {24 of about 53 kOhm, 1.27 MOhm: with the tail gates
and CF (about 55 pF) the corner is near 2 kHz, and its
own noise at 1 MHz is about 0.3 nV/rtHz} 2060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 -600 0 0 {name=RF2 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -630 0 1 {name=l88 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 2100 -570 0 1 {name=l89 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 -600 0 0 {name=RF3 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -630 0 1 {name=l91 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 2200 -570 0 1 {name=l92 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 2180 -600 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2300 -600 0 0 {name=RF4 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 -630 0 1 {name=l94 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 2300 -570 0 1 {name=l95 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 2280 -600 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 -600 0 0 {name=RF5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -630 0 1 {name=l97 sig_type=std_logic lab=F4}
C {devices/lab_pin.sym} 2400 -570 0 1 {name=l98 sig_type=std_logic lab=F5}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 -600 0 0 {name=RF6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -630 0 1 {name=l100 sig_type=std_logic lab=F5}
C {devices/lab_pin.sym} 2500 -570 0 1 {name=l101 sig_type=std_logic lab=F6}
C {devices/lab_pin.sym} 2480 -600 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2600 -600 0 0 {name=RF7 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2600 -630 0 1 {name=l103 sig_type=std_logic lab=F6}
C {devices/lab_pin.sym} 2600 -570 0 1 {name=l104 sig_type=std_logic lab=F7}
C {devices/lab_pin.sym} 2580 -600 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2700 -600 0 0 {name=RF8 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 -630 0 1 {name=l106 sig_type=std_logic lab=F7}
C {devices/lab_pin.sym} 2700 -570 0 1 {name=l107 sig_type=std_logic lab=F8}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 -600 0 0 {name=RF9 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2800 -630 0 1 {name=l109 sig_type=std_logic lab=F8}
C {devices/lab_pin.sym} 2800 -570 0 1 {name=l110 sig_type=std_logic lab=F9}
C {devices/lab_pin.sym} 2780 -600 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2900 -600 0 0 {name=RF10 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 -630 0 1 {name=l112 sig_type=std_logic lab=F9}
C {devices/lab_pin.sym} 2900 -570 0 1 {name=l113 sig_type=std_logic lab=F10}
C {devices/lab_pin.sym} 2880 -600 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3000 -600 0 0 {name=RF11 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -630 0 1 {name=l115 sig_type=std_logic lab=F10}
C {devices/lab_pin.sym} 3000 -570 0 1 {name=l116 sig_type=std_logic lab=F11}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3100 -600 0 0 {name=RF12 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 -630 0 1 {name=l118 sig_type=std_logic lab=F11}
C {devices/lab_pin.sym} 3100 -570 0 1 {name=l119 sig_type=std_logic lab=F12}
C {devices/lab_pin.sym} 3080 -600 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3200 -600 0 0 {name=RF13 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3200 -630 0 1 {name=l121 sig_type=std_logic lab=F12}
C {devices/lab_pin.sym} 3200 -570 0 1 {name=l122 sig_type=std_logic lab=F13}
C {devices/lab_pin.sym} 3180 -600 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3300 -600 0 0 {name=RF14 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 -630 0 1 {name=l124 sig_type=std_logic lab=F13}
C {devices/lab_pin.sym} 3300 -570 0 1 {name=l125 sig_type=std_logic lab=F14}
C {devices/lab_pin.sym} 3280 -600 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3400 -600 0 0 {name=RF15 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3400 -630 0 1 {name=l127 sig_type=std_logic lab=F14}
C {devices/lab_pin.sym} 3400 -570 0 1 {name=l128 sig_type=std_logic lab=F15}
C {devices/lab_pin.sym} 3380 -600 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3500 -600 0 0 {name=RF16 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3500 -630 0 1 {name=l130 sig_type=std_logic lab=F15}
C {devices/lab_pin.sym} 3500 -570 0 1 {name=l131 sig_type=std_logic lab=F16}
C {devices/lab_pin.sym} 3480 -600 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3600 -600 0 0 {name=RF17 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 -630 0 1 {name=l133 sig_type=std_logic lab=F16}
C {devices/lab_pin.sym} 3600 -570 0 1 {name=l134 sig_type=std_logic lab=F17}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3700 -600 0 0 {name=RF18 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3700 -630 0 1 {name=l136 sig_type=std_logic lab=F17}
C {devices/lab_pin.sym} 3700 -570 0 1 {name=l137 sig_type=std_logic lab=F18}
C {devices/lab_pin.sym} 3680 -600 0 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3800 -600 0 0 {name=RF19 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 -630 0 1 {name=l139 sig_type=std_logic lab=F18}
C {devices/lab_pin.sym} 3800 -570 0 1 {name=l140 sig_type=std_logic lab=F19}
C {devices/lab_pin.sym} 3780 -600 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 3900 -600 0 0 {name=RF20 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 -630 0 1 {name=l142 sig_type=std_logic lab=F19}
C {devices/lab_pin.sym} 3900 -570 0 1 {name=l143 sig_type=std_logic lab=F20}
C {devices/lab_pin.sym} 3880 -600 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4000 -600 0 0 {name=RF21 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 -630 0 1 {name=l145 sig_type=std_logic lab=F20}
C {devices/lab_pin.sym} 4000 -570 0 1 {name=l146 sig_type=std_logic lab=F21}
C {devices/lab_pin.sym} 3980 -600 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4100 -600 0 0 {name=RF22 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4100 -630 0 1 {name=l148 sig_type=std_logic lab=F21}
C {devices/lab_pin.sym} 4100 -570 0 1 {name=l149 sig_type=std_logic lab=F22}
C {devices/lab_pin.sym} 4080 -600 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4200 -600 0 0 {name=RF23 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 -630 0 1 {name=l151 sig_type=std_logic lab=F22}
C {devices/lab_pin.sym} 4200 -570 0 1 {name=l152 sig_type=std_logic lab=F23}
C {devices/lab_pin.sym} 4180 -600 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 4300 -600 0 0 {name=RF24 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4300 -630 0 1 {name=l154 sig_type=std_logic lab=F23}
C {devices/lab_pin.sym} 4300 -570 0 1 {name=l155 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 4280 -600 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -850 0 0 {name=CF L=8 W=28 nf=4 mult=19 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -880 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -820 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -850 0 0 {name=l159 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2020 -850 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {gate capacitor, about 30 pF} 2060 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -400 0 0 {name=MBY L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l161 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l162 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l163 sig_type=std_logic lab=BYP}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l164 sig_type=std_logic lab=VSS}
T {shorts the filter while EN is low and for about
130 to 150 ns after it rises, so the tail gates settle to
the reference instead of waiting on RF} 2060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 -250 0 0 {name=RD1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 -280 0 1 {name=l165 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 2000 -220 0 1 {name=l166 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2200 -250 0 0 {name=RD2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -280 0 1 {name=l168 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2200 -220 0 1 {name=l169 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2400 -250 0 0 {name=RD3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -280 0 1 {name=l171 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2400 -220 0 1 {name=l172 sig_type=std_logic lab=ED}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l173 sig_type=std_logic lab=VSS}
T {three of about 42 kOhm into CD} 2460 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 -250 0 0 {name=CD W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 -280 0 1 {name=l174 sig_type=std_logic lab=ED}
C {devices/lab_pin.sym} 2600 -220 0 1 {name=l175 sig_type=std_logic lab=VSS}
T {about 1.5 pF, so BYP falls about 130 to 150 ns
after EN} 2660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -100 0 0 {name=MBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l176 sig_type=std_logic lab=BYP}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l178 sig_type=std_logic lab=ED}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MBN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l180 sig_type=std_logic lab=BYP}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l182 sig_type=std_logic lab=ED}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l183 sig_type=std_logic lab=VSS}
T {BYP falls once ED passes mid-supply} 2060 -20 0 0 0.2 0.2 {}
T {trim legs} 4600 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -600 0 0 {name=MA0P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -570 0 0 {name=l184 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 4620 -630 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4580 -600 0 0 {name=l186 sig_type=std_logic lab=ATRIM0}
C {devices/lab_pin.sym} 4620 -600 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -500 0 0 {name=MA0N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -530 0 0 {name=l188 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 4620 -470 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4580 -500 0 0 {name=l190 sig_type=std_logic lab=ATRIM0}
C {devices/lab_pin.sym} 4620 -500 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 -600 0 0 {name=MG0 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 -630 0 0 {name=l192 sig_type=std_logic lab=NG0}
C {devices/lab_pin.sym} 4920 -570 0 0 {name=l193 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 4880 -600 0 0 {name=l194 sig_type=std_logic lab=ATRIM0}
C {devices/lab_pin.sym} 4920 -600 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {low-Vt pass into the leg gates, wide so that its
thermal noise stays small on them} 4960 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -500 0 0 {name=MG0D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -530 0 0 {name=l196 sig_type=std_logic lab=NG0}
C {devices/lab_pin.sym} 4920 -470 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4880 -500 0 0 {name=l198 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 4920 -500 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -350 0 0 {name=MA1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -320 0 0 {name=l200 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 4620 -380 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4580 -350 0 0 {name=l202 sig_type=std_logic lab=ATRIM1}
C {devices/lab_pin.sym} 4620 -350 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4600 -250 0 0 {name=MA1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4620 -280 0 0 {name=l204 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 4620 -220 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4580 -250 0 0 {name=l206 sig_type=std_logic lab=ATRIM1}
C {devices/lab_pin.sym} 4620 -250 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 -350 0 0 {name=MG1 L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 -380 0 0 {name=l208 sig_type=std_logic lab=NG1}
C {devices/lab_pin.sym} 4920 -320 0 0 {name=l209 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 4880 -350 0 0 {name=l210 sig_type=std_logic lab=ATRIM1}
C {devices/lab_pin.sym} 4920 -350 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4900 -250 0 0 {name=MG1D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 -280 0 0 {name=l212 sig_type=std_logic lab=NG1}
C {devices/lab_pin.sym} 4920 -220 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4880 -250 0 0 {name=l214 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 4920 -250 0 0 {name=l215 sig_type=std_logic lab=VSS}
T {tail, 100 uA a unit, and its cascode} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MT L=2 W=96 nf=4 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l216 sig_type=std_logic lab=TD}
C {devices/lab_pin.sym} 20 530 0 0 {name=l217 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} -20 500 0 0 {name=l218 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 500 0 0 {name=l219 sig_type=std_logic lab=VSS}
T {base leg, 2.0 mA} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 650 0 0 {name=RST W=20 L=12.3 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 620 0 1 {name=l220 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 0 680 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MT0 L=2 W=96 nf=4 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l222 sig_type=std_logic lab=TD}
C {devices/lab_pin.sym} 620 530 0 0 {name=l223 sig_type=std_logic lab=ST0}
C {devices/lab_pin.sym} 580 500 0 0 {name=l224 sig_type=std_logic lab=NG0}
C {devices/lab_pin.sym} 620 500 0 0 {name=l225 sig_type=std_logic lab=VSS}
T {ATRIM0 leg, 0.5 mA} 660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 600 650 0 0 {name=RST0 W=5 L=12.3 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 620 0 1 {name=l226 sig_type=std_logic lab=ST0}
C {devices/lab_pin.sym} 600 680 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MT1 L=2 W=96 nf=4 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l228 sig_type=std_logic lab=TD}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l229 sig_type=std_logic lab=ST1}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l230 sig_type=std_logic lab=NG1}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l231 sig_type=std_logic lab=VSS}
T {ATRIM1 leg, 1.0 mA} 1260 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1200 650 0 0 {name=RST1 W=10 L=12.3 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 620 0 1 {name=l232 sig_type=std_logic lab=ST1}
C {devices/lab_pin.sym} 1200 680 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 500 0 0 {name=MC L=0.15 W=20 nf=4 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l234 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1820 530 0 0 {name=l235 sig_type=std_logic lab=TD}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l236 sig_type=std_logic lab=CASC}
C {devices/lab_pin.sym} 1820 500 0 0 {name=l237 sig_type=std_logic lab=VSS}
T {cascode, 40 units of MR1. It holds TD while TAIL
rises by about 0.25 V as the tank starts, so the
tail does not kick the filtered gates. It is wide so
that it drops little where it sits in triode, at
slow before the tank starts} 1860 480 0 0 0.2 0.2 {}
