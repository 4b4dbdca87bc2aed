* alykvco_core start-up: the core alone with its coil, band 15, EN stepped, 300 mV across LP and LN

.include spice/alykvco_core.spice
.include tb/coil.spice
.include tb/loop_filter.spice

.param seed_uv=50 t_en=5n t_seed={t_en+2n} t_stop={t_en+40n}
* 50 uV on the 1 pF tank, as a 20 ps triangle of current
.param seed_q={seed_uv*1e-6*1e-12} seed_i={seed_q/10p}
.csparam seed_uv={seed_uv} t_en={t_en} t_stop={t_stop}

* supply and reference current
vsupply vdd 0 {vdd}
iref vdd iref 100u

* varactor bias near what the DAC gives for band 15 with the default word (code 42), through
* 250 Ohm; tuning voltage through the loop filter
vbias_source vbias_source 0 {0.61*vref}
rbias vbias_source vbias 250
vctl ctl 0 0.55
xfilter ctl vtune 0 alykvco_loop_filter

* band 15, ATRIM 1 and EN behind 1 kOhm
vhigh high 0 {vdd}
rb3 high b3 1k
rb2 high b2 1k
rb1 high b1 1k
rb0 high b0 1k
vatrim1 atrim1 0 0
ratrim0 high atrim0 1k
ven en_source 0 pwl(0 0 {t_en} 0 {t_en+100p} {vdd})
ren en_source en 1k

* the core, its coil, and the buffer's tail gates as the load on IREF
xdut vdd 0 lp ln vtune vbias iref en atrim1 atrim0 b3 b2 b1 b0 nbias alykvco_core
xcoil lp ln alykvco_coil
ciref iref 0 2p

* seed once the tail current is up
iseed lp ln pwl(0 0 {t_seed} 0 {t_seed+10p} {seed_i} {t_seed+20p} 0)

* KLU: the same solution as ngspice's default solver, in about four fifths of its time
.options klu
.control
save v(lp) v(ln) v(en)
tran 1p $&t_stop 0 4p
let tank = v(lp) - v(ln)
meas tran en_at when v(en)=0.9 rise=1
meas tran hit_at when tank=0.3 rise=1
let settle_from = t_stop - 10e-9
meas tran tank_max max tank from=$&settle_from to=$&t_stop
let t_300mv_ns = (hit_at - en_at) * 1e9
echo "seed_uv = $&seed_uv"
echo "tank_max_v = $&tank_max"
echo "t_300mv_ns = $&t_300mv_ns"
.endc
.end
