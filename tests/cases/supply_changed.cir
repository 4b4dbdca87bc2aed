Supply post-processing case: the map's column moves from 4 to 5 after the preset
voutp outp 0 sin(0.9 0.4 2.87e9)
voutn outn 0 sin(0.9 -0.4 2.87e9)
vsupply vdd 0 1.8
rsupply vdd 0 367.34694
vvref vref 0 1.2
rvref vref 0 14117.647
vr7 r7 0 0
vr6 r6 0 0
vr5 r5 0 0
vr4 r4 0 1.8
vr3 r3 0 0
vr2 r2 0 0
vr1 r1 0 0
vr0 r0 0 0
vc7 c7 0 0
vc6 c6 0 0
vc5 c5 0 pwl(0 0 6n 0 6.1n 1.8)
vc4 c4 0 pwl(0 1.8 6n 1.8 6.1n 0)
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0

.control
tran 5p 90n 0 5p
write changed/run.raw v(outp) v(outn) i(vsupply) i(vvref) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc

.end
