* alykvco enable bench: map in d_cosim, band 15, EN step, 300 mV at the buffer output

.include spice/alykvco_core.spice
.include spice/alykvco.spice
.include tb/coil.spice
.include tb/loop_filter.spice
.include tb/latch.spice
.include tb/map_cosim.spice
.include tb/trim_default.spice

* EN waits 450 ns after the code arrives, because the DAC's reservoir takes up to about
* 410 ns at slow to bring the varactor gates within half an LSB from code 0 (dac_settle).
.param seed_uv=50 t_en=460n t_seed={t_en+2n} t_stop={t_en+80n}
* 50 uV on the 1 pF tank, as a 20 ps triangle of current
.param seed_q={seed_uv*1e-6*1e-12} seed_i={seed_q/10p}
.csparam seed_uv={seed_uv} t_en={t_en} t_seed={t_seed} t_stop={t_stop}

* supply, references, tuning voltage
vsupply vdd 0 {vdd}
iref vdd iref 100u
vvref vref_source 0 {vref}
rvref vref_source vref 200
vctl ctl 0 0.55
xfilter ctl vtune 0 alykvco_loop_filter

* map inputs: band 15 and the default word, reset released at 5 ns, one clock edge at 10 ns
vrst rst_source 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_source rst_n 1k
vclk clk_source 0 pwl(0 0 10n 0 10.1n {vdd})
rclk clk_source clk 1k
vband band_source 0 {vdd}
rband3 band_source band3 1k
rband2 band_source band2 1k
rband1 band_source band1 1k
rband0 band_source band0 1k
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

* enable and trim behind 1 kOhm
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren en_source en 1k
vatrim1 atrim1 0 0
vatrim0 atrim0_source 0 {vdd}
ratrim0 atrim0_source atrim0 1k

* the macro, its coil and its load
xdut vdd 0 lp ln vtune iref vref en atrim1 atrim0 b3 b2 b1 b0
+ r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 outp outn alykvco
xcoil lp ln alykvco_coil
vload vdd_load 0 {vdd}
ilatch vdd_load latch_bias 100u
xlatch_diode latch_bias latch_bias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload outp outn vdd_load 0 latch_bias alykvco_latch_load

* The seed comes 2 ns after EN, once the precharged reference has brought the tail current up.
* Arriving at the EN edge it would ring down in the tank before the tail is up.
iseed lp ln pwl(0 0 {t_seed} 0 {t_seed+10p} {seed_i} {t_seed+20p} 0)

* KLU: the same solution as ngspice's default solver, in about four fifths of its time
.options klu
.control
save v(outp) v(outn) v(en) v(xdut.vbias) v(lp) v(ln) v(r0) v(c0)
tran 1p $&t_stop 0 8p
let out = v(outp) - v(outn)
let tank = v(lp) - v(ln)
wrdata startup.txt out tank
let settle_from = t_stop - 30e-9
meas tran en_at when v(en)=0.9 rise=1
meas tran hit_at when out=0.3 rise=1
meas tran out_max max out from=$&settle_from to=$&t_stop
meas tran out_min min out from=$&settle_from to=$&t_stop
meas tran vbias_at_en find v(xdut.vbias) at=$&en_at

* growth constant of the tank envelope, from its first peaks past 5 and 50 mV
meas tran tank_5mv when tank=5m rise=1 from=$&en_at
meas tran tank_50mv when tank=50m rise=1 from=$&en_at
let growth_ns = (tank_50mv - tank_5mv) / 2.302585 * 1e9
let tank_5mv_ns = (tank_5mv - en_at) * 1e9
let t_300mv_ns = (hit_at - en_at) * 1e9
let swing_mv = (out_max - out_min) / 2 * 1000
echo "seed_uv = $&seed_uv"
echo "vbias_at_en_v = $&vbias_at_en"
echo "growth_ns = $&growth_ns"
echo "tank_5mv_ns = $&tank_5mv_ns"
echo "t_300mv_ns = $&t_300mv_ns"
echo "swing_mv = $&swing_mv"
.endc
.end
