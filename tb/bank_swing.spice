* alykvco_core with its coil at band 0: the bank's off switch nodes over a settled swing

.include spice/alykvco_core.spice
.include tb/coil.spice

.param seed_uv=50
.param seed_i={seed_uv*1e-6*1e-12/10p}
.csparam seed_uv={seed_uv}
.csparam vdd={vdd}

* supply, reference current, bias at code 31, tuning voltage
vsupply vdd 0 {vdd}
iref vdd iref 100u
vbias vbias 0 {vref*31/64}
vtune vtune 0 0.55

* static inputs behind 1 kOhm: EN high, band 0, ATRIM 1
ven en_source 0 {vdd}
ren en_source en 1k
ratrim1 0 atrim1 1k
vatrim0 atrim0_source 0 {vdd}
ratrim0 atrim0_source atrim0 1k
rb3 0 b3 1k
rb2 0 b2 1k
rb1 0 b1 1k
rb0 0 b0 1k

xcore vdd 0 lp ln vtune vbias iref en atrim1 atrim0 b3 b2 b1 b0 nbias alykvco_core
xcoil lp ln alykvco_coil

* seed: a 20 ps triangle of current between the tank nodes
iseed lp ln pwl(0 0 10p {seed_i} 20p 0)

* KLU: the same solution as ngspice's default solver, in about four fifths of its time
.options klu
.control
save v(lp) v(ln) v(xcore.xbank.sa3) v(xcore.xbank.sb3) v(xcore.xbank.sa2) v(xcore.xbank.sb2)
+ v(xcore.xbank.sa1) v(xcore.xbank.sb1) v(xcore.xbank.sa0) v(xcore.xbank.sb0)
+ v(xcore.xbank.sad) v(xcore.xbank.sbd)
tran 1p 40n 0 4p
rusage time

* the swing is settled 25 ns after the seed
let diff = v(lp) - v(ln)
meas tran diff_max_v max diff from=30n to=40n
meas tran diff_min_v min diff from=30n to=40n
echo "seed_uv = $&seed_uv"

let highest = 0
let lowest = vdd
foreach node sa3 sb3 sa2 sb2 sa1 sb1 sa0 sb0 sad sbd
  meas tran max_v_$node max v(xcore.xbank.$node) from=30n to=40n
  meas tran min_v_$node min v(xcore.xbank.$node) from=30n to=40n
  if max_v_$node > highest
    let highest = max_v_$node
  end
  if min_v_$node < lowest
    let lowest = min_v_$node
  end
end
echo "off_node_max_v = $&highest"
echo "off_node_min_v = $&lowest"
.endc
.end
