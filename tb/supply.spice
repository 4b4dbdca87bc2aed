* alykvco supply bench: map in d_cosim, band 8, Vtune 0.55 V, default word, running

.include spice/alykvco_core.spice
.include spice/alykvco.spice
.include tb/coil.spice
.include tb/loop_filter.spice
.include tb/latch.spice
.include tb/map_cosim.spice
.include tb/trim_default.spice

.param seed_uv=50
.param seed_q={seed_uv*1e-6*1e-12} seed_i={seed_q/10p}
.csparam seed_uv={seed_uv}

* supply, references, tuning voltage
vsupply vdd 0 {vdd}
iref vdd iref 100u
vvref vref_source 0 {vref}
rvref vref_source vref 200
vctl ctl 0 0.55
xfilter ctl vtune 0 alykvco_loop_filter

* map inputs: band 8 and the default word, reset released at 2 ns, one clock edge at 4 ns
vrst rst_source 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rst_source rst_n 1k
vclk clk_source 0 pwl(0 0 4n 0 4.1n {vdd})
rclk clk_source clk 1k
vband high 0 {vdd}
rband3 high band3 1k
rband2 0 band2 1k
rband1 0 band1 1k
rband0 0 band0 1k
voffset5 o5s 0 {vdd*(floor(trim_offset/32)-2*floor(trim_offset/64))}
voffset4 o4s 0 {vdd*(floor(trim_offset/16)-2*floor(trim_offset/32))}
voffset3 o3s 0 {vdd*(floor(trim_offset/8)-2*floor(trim_offset/16))}
voffset2 o2s 0 {vdd*(floor(trim_offset/4)-2*floor(trim_offset/8))}
voffset1 o1s 0 {vdd*(floor(trim_offset/2)-2*floor(trim_offset/4))}
voffset0 o0s 0 {vdd*(trim_offset-2*floor(trim_offset/2))}
.param slope_bits={trim_slope<0 ? trim_slope+64 : trim_slope}
vslope5 s5s 0 {vdd*(floor(slope_bits/32)-2*floor(slope_bits/64))}
vslope4 s4s 0 {vdd*(floor(slope_bits/16)-2*floor(slope_bits/32))}
vslope3 s3s 0 {vdd*(floor(slope_bits/8)-2*floor(slope_bits/16))}
vslope2 s2s 0 {vdd*(floor(slope_bits/4)-2*floor(slope_bits/8))}
vslope1 s1s 0 {vdd*(floor(slope_bits/2)-2*floor(slope_bits/4))}
vslope0 s0s 0 {vdd*(slope_bits-2*floor(slope_bits/2))}
ro5 o5s offset5 1k
ro4 o4s offset4 1k
ro3 o3s offset3 1k
ro2 o2s offset2 1k
ro1 o1s offset1 1k
ro0 o0s offset0 1k
rs5 s5s slope5 1k
rs4 s4s slope4 1k
rs3 s3s slope3 1k
rs2 s2s slope2 1k
rs1 s1s slope1 1k
rs0 s0s slope0 1k
xmap vdd 0 clk rst_n band3 band2 band1 band0 offset5 offset4 offset3 offset2 offset1 offset0
+ slope5 slope4 slope3 slope2 slope1 slope0 b3 b2 b1 b0
+ r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 alykvco_map_cosim

* The map's code for band 8 is held on the select lines through the operating point and until
* 2 ns after the clock edge, through switches of 1 Ohm against the map's 1 kOhm. From code 0 the
* DAC's reservoir would take about 300 ns to settle (dac_settle), and this bench would have to run
* that much longer. supply_post.tcl fails the run if the map's own code differs.
.param preset_code={min(max(trim_offset+trim_slope, 0), 63)}
.param preset_row={floor(preset_code/8)} preset_column={preset_code-8*floor(preset_code/8)}
vpreset preset 0 pwl(0 1 6n 1 6.1n 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
vpr7 pr7 0 {preset_row==7 ? vdd : 0}
spr7 r7 pr7 preset 0 preset_switch
vpr6 pr6 0 {preset_row==6 ? vdd : 0}
spr6 r6 pr6 preset 0 preset_switch
vpr5 pr5 0 {preset_row==5 ? vdd : 0}
spr5 r5 pr5 preset 0 preset_switch
vpr4 pr4 0 {preset_row==4 ? vdd : 0}
spr4 r4 pr4 preset 0 preset_switch
vpr3 pr3 0 {preset_row==3 ? vdd : 0}
spr3 r3 pr3 preset 0 preset_switch
vpr2 pr2 0 {preset_row==2 ? vdd : 0}
spr2 r2 pr2 preset 0 preset_switch
vpr1 pr1 0 {preset_row==1 ? vdd : 0}
spr1 r1 pr1 preset 0 preset_switch
vpr0 pr0 0 {preset_row==0 ? vdd : 0}
spr0 r0 pr0 preset 0 preset_switch
vpc7 pc7 0 {preset_column==7 ? vdd : 0}
spc7 c7 pc7 preset 0 preset_switch
vpc6 pc6 0 {preset_column==6 ? vdd : 0}
spc6 c6 pc6 preset 0 preset_switch
vpc5 pc5 0 {preset_column==5 ? vdd : 0}
spc5 c5 pc5 preset 0 preset_switch
vpc4 pc4 0 {preset_column==4 ? vdd : 0}
spc4 c4 pc4 preset 0 preset_switch
vpc3 pc3 0 {preset_column==3 ? vdd : 0}
spc3 c3 pc3 preset 0 preset_switch
vpc2 pc2 0 {preset_column==2 ? vdd : 0}
spc2 c2 pc2 preset 0 preset_switch
vpc1 pc1 0 {preset_column==1 ? vdd : 0}
spc1 c1 pc1 preset 0 preset_switch
vpc0 pc0 0 {preset_column==0 ? vdd : 0}
spc0 c0 pc0 preset 0 preset_switch

* enable and trim behind 1 kOhm
ven en_source 0 {vdd}
ren en_source en 1k
vatrim1 atrim1 0 0
vatrim0 atrim0_source 0 {vdd}
ratrim0 atrim0_source atrim0 1k

* the macro, its coil and its load on a supply of its own
xdut vdd 0 lp ln vtune iref vref en atrim1 atrim0 b3 b2 b1 b0
+ r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 outp outn alykvco
xcoil lp ln alykvco_coil
vload vdd_load 0 {vdd}
ilatch vdd_load latch_bias 100u
xlatch_diode latch_bias latch_bias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload outp outn vdd_load 0 latch_bias alykvco_latch_load

* seed at the start
iseed lp ln pwl(0 0 10p {seed_i} 20p 0)

* The bypass's delay capacitor starts empty, as just after EN rises, so the tail's gate filter
* stays shorted through the run, as in the frequency runs.
.ic v(xdut.xcore.ed)=0

* KLU: the same solution as ngspice's default solver, in about four fifths of its time
.options klu
.control
save v(outp) v(outn) v(lp) v(ln) i(vsupply) i(vvref) v(xdut.vbias) v(b3) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 1p 90n 0 4p
echo "seed_uv = $&seed_uv"
write run.raw v(outp) v(outn) v(lp) v(ln) i(vsupply) i(vvref) v(xdut.vbias) v(r7) v(r6) v(r5) v(r4) v(r3) v(r2) v(r1) v(r0) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
