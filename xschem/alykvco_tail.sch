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
DC level of TAIL over the corners and MR2 works
at about the tail Vds. Half the pair current
density makes up for the body effect that the
pair, body on TAIL, does not have.} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MR2 L=0.5 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l12 sig_type=std_logic lab=RMID}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {one mirror unit, 100 uA} 60 -170 0 0 0.2 0.2 {}
T {enable} 700 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -330 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l16 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 720 -360 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -330 0 0 {name=l18 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -230 0 0 {name=MEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -260 0 0 {name=l20 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -230 0 0 {name=l22 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=MPP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -570 0 0 {name=l24 sig_type=std_logic lab=CHARGE}
C {devices/lab_pin.sym} 1020 -630 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l26 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 -600 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {charges CP to VDD while EN is low} 1060 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -480 0 0 {name=CP W=27 L=27 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -510 0 1 {name=l28 sig_type=std_logic lab=CHARGE}
C {devices/lab_pin.sym} 1000 -450 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {about 1.5 pF at VDD holds roughly the charge
that the core and buffer tail gates take at
slow, so both tails are up within about 2 ns of
EN instead of waiting on 100 uA} 1060 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -330 0 0 {name=MPS L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -360 0 0 {name=l30 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l31 sig_type=std_logic lab=CHARGE}
C {devices/lab_pin.sym} 980 -330 0 0 {name=l32 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {dumps CP onto the tail gates at EN} 1060 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -230 0 0 {name=MS L=0.15 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -260 0 0 {name=l34 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l35 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 980 -230 0 0 {name=l36 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l37 sig_type=std_logic lab=VSS}
T {about 150 Ohm at slow, so the charge that the
tail Cgd kicks into NBIAS drains into the
reference diode within about 10 ns} 1060 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -120 0 0 {name=MGD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l38 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -120 0 0 {name=l40 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {holds the tail gates at VSS while EN is low} 1060 -140 0 0 0.2 0.2 {}
T {trim legs} 1700 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -330 0 0 {name=MA0P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l42 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 1720 -360 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -330 0 0 {name=l44 sig_type=std_logic lab=ATRIM0}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -230 0 0 {name=MA0N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -260 0 0 {name=l46 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -230 0 0 {name=l48 sig_type=std_logic lab=ATRIM0}
C {devices/lab_pin.sym} 1720 -230 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -330 0 0 {name=MG0 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -360 0 0 {name=l50 sig_type=std_logic lab=NG0}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l51 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1980 -330 0 0 {name=l52 sig_type=std_logic lab=ATRIM0}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {low-Vt pass, about 640 Ohm at slow into the leg
gates} 2060 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -230 0 0 {name=MG0D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -260 0 0 {name=l54 sig_type=std_logic lab=NG0}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1980 -230 0 0 {name=l56 sig_type=std_logic lab=A0B}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -330 0 0 {name=MA1P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l58 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 2420 -360 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -330 0 0 {name=l60 sig_type=std_logic lab=ATRIM1}
C {devices/lab_pin.sym} 2420 -330 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -230 0 0 {name=MA1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -260 0 0 {name=l62 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2380 -230 0 0 {name=l64 sig_type=std_logic lab=ATRIM1}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -330 0 0 {name=MG1 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -360 0 0 {name=l66 sig_type=std_logic lab=NG1}
C {devices/lab_pin.sym} 2720 -300 0 0 {name=l67 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 2680 -330 0 0 {name=l68 sig_type=std_logic lab=ATRIM1}
C {devices/lab_pin.sym} 2720 -330 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -230 0 0 {name=MG1D L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 -260 0 0 {name=l70 sig_type=std_logic lab=NG1}
C {devices/lab_pin.sym} 2720 -200 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2680 -230 0 0 {name=l72 sig_type=std_logic lab=A1B}
C {devices/lab_pin.sym} 2720 -230 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {tail, 100 uA a unit} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT L=0.5 W=24 nf=4 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l74 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 20 230 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 200 0 0 {name=l76 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {base leg, 2.0 mA, W/L 48 keeps Vdsat near 0.11 V
at slow} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MT0 L=0.5 W=24 nf=4 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l78 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 230 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 200 0 0 {name=l80 sig_type=std_logic lab=NG0}
C {devices/lab_pin.sym} 620 200 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {ATRIM0 leg, 0.5 mA} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MT1 L=0.5 W=24 nf=4 mult=10 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l82 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l84 sig_type=std_logic lab=NG1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {ATRIM1 leg, 1.0 mA} 1260 180 0 0 0.2 0.2 {}
