v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -220 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -700 -180 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -700 -140 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -700 -100 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -700 -60 0 0 {name=p7 lab=NBIAS}
C {devices/ipin.sym} -700 -20 0 0 {name=p8 lab=EN}
T {60 fF coupling with the gate in series gives about 21 fF a side on the
tank, and about 78 % of each tank node's swing reaches its gate. 21 kOhm bias
resistors put the high-pass corner near 80 MHz.} -300 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -400 0 0 {name=CCP W=5.3 L=5.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -430 0 1 {name=p9 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} -300 -370 0 1 {name=p10 sig_type=std_logic lab=GATE_P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -400 0 0 {name=CCN W=5.3 L=5.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -430 0 1 {name=p11 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 700 -370 0 1 {name=p12 sig_type=std_logic lab=GATE_N}
C {sky130_fd_pr/res_high_po.sym} -300 -200 0 0 {name=RGP W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -300 -230 0 1 {name=p13 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} -300 -170 0 1 {name=p14 sig_type=std_logic lab=GATE_P}
C {devices/lab_pin.sym} -320 -200 0 0 {name=p15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 -200 0 0 {name=RGN W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -230 0 1 {name=p16 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 700 -170 0 1 {name=p17 sig_type=std_logic lab=GATE_N}
C {devices/lab_pin.sym} 680 -200 0 0 {name=p18 sig_type=std_logic lab=VSS}
T {Loads near 300 Ohm: 2 mA gives 0.60 to 0.90 V peak differential
into the latch over the corners (enable bench). Low-Vt pair, so the gate bias
can leave the tail 0.4 V of headroom at slow.} -300 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 -700 0 0 {name=RLP W=5.73 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -730 0 1 {name=p19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 200 -670 0 1 {name=p20 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 180 -700 0 0 {name=p21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 -700 0 0 {name=RLN W=5.73 L=4.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -730 0 1 {name=p22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -670 0 1 {name=p23 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 380 -700 0 0 {name=p24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -400 0 0 {name=M1 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=p25 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 120 -370 0 1 {name=p26 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 80 -400 0 0 {name=p27 sig_type=std_logic lab=GATE_P}
C {devices/lab_pin.sym} 120 -400 0 1 {name=p28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=M2 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=p29 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 420 -370 0 1 {name=p30 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 -400 0 0 {name=p31 sig_type=std_logic lab=GATE_N}
C {devices/lab_pin.sym} 420 -400 0 1 {name=p32 sig_type=std_logic lab=VSS}
T {tail, 2.0 mA from the core's reference gate (IREF), through 30 Ohm. L 0.5
keeps its gate small, so its kicks on IREF settle within a few ns, and the
degeneration holds its current within a few per cent over the corners although
it is shorter than the reference unit. Its gates sit on IREF at all times and EN
switches its drain, so enabling the buffer takes no charge from the reference} 310 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 -100 0 0 {name=MT L=0.5 W=24 nf=4 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -130 0 1 {name=p33 sig_type=std_logic lab=BTD}
C {devices/lab_pin.sym} 270 -70 0 1 {name=p34 sig_type=std_logic lab=BTS}
C {devices/lab_pin.sym} 230 -100 0 0 {name=p35 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 270 -100 0 1 {name=p36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_generic_po.sym} 250 50 0 0 {name=RTS W=20 L=12.3 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 250 20 0 1 {name=p75 sig_type=std_logic lab=BTS}
C {devices/lab_pin.sym} 250 80 0 1 {name=p76 sig_type=std_logic lab=VSS}
T {30 Ohm, 60 mV, as in the core's legs} 310 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -250 0 0 {name=MSW L=0.15 W=20 nf=4 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 -280 0 1 {name=p77 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 270 -220 0 1 {name=p78 sig_type=std_logic lab=BTD}
C {devices/lab_pin.sym} 230 -250 0 0 {name=p79 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 270 -250 0 1 {name=p80 sig_type=std_logic lab=VSS}
T {enable, about 5 Ohm} 310 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 200 0 0 {name=MPEN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 170 0 1 {name=p37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -280 230 0 1 {name=p38 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} -320 200 0 0 {name=p39 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -280 200 0 1 {name=p40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 270 0 1 {name=p41 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} -280 330 0 1 {name=p42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -320 300 0 0 {name=p43 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} -280 300 0 1 {name=p44 sig_type=std_logic lab=VSS}
T {Gate bias near 0.72 VDD, about 45 uA, off with EN low} 1000 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -700 0 0 {name=MB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -730 0 1 {name=p57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -670 0 1 {name=p58 sig_type=std_logic lab=BIAS_TOP}
C {devices/lab_pin.sym} 880 -700 0 0 {name=p59 sig_type=std_logic lab=EN_B}
C {devices/lab_pin.sym} 920 -700 0 1 {name=p60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 900 -500 0 0 {name=RBT W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -530 0 1 {name=p61 sig_type=std_logic lab=BIAS_TOP}
C {devices/lab_pin.sym} 900 -470 0 1 {name=p62 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 880 -500 0 0 {name=p63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -300 0 0 {name=RBB W=0.35 L=28 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -330 0 1 {name=p64 sig_type=std_logic lab=BIAS}
C {devices/lab_pin.sym} 900 -270 0 1 {name=p65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -300 0 0 {name=p66 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1200 -400 0 0 {name=CWIP m=1 value=3f footprint=1206 device="bottom plate and wire estimate"}
C {devices/lab_pin.sym} 1200 -430 0 1 {name=p67 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1200 -370 0 1 {name=p68 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1300 -400 0 0 {name=CWIN m=1 value=3f footprint=1206 device="bottom plate and wire estimate"}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=p69 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=p70 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1400 -400 0 0 {name=CWOP m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=p71 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=p72 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1500 -400 0 0 {name=CWON m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=p73 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=p74 sig_type=std_logic lab=VSS}
