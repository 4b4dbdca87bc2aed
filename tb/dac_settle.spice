alykvco_dac settling from code 0 and linearity, into the varactor cell, measured at a varactor gate

* The enable bench raises EN this long after the map's code arrives.
.param hold=450n
.csparam hold={hold}

* supply, and the reference through 200 Ohm
Vdd vdd 0 {vdd}
Vref ref_source 0 {vref}
Rref ref_source vref 200

* one-hot row and column lines from the map, at code 0 until the loop below steps them at 2 ns
Vr7 r7_source 0 pwl(0 0 2n 0 2.1n 0)
Vr6 r6_source 0 pwl(0 0 2n 0 2.1n 0)
Vr5 r5_source 0 pwl(0 0 2n 0 2.1n 0)
Vr4 r4_source 0 pwl(0 0 2n 0 2.1n 0)
Vr3 r3_source 0 pwl(0 0 2n 0 2.1n 0)
Vr2 r2_source 0 pwl(0 0 2n 0 2.1n 0)
Vr1 r1_source 0 pwl(0 0 2n 0 2.1n 0)
Vr0 r0_source 0 pwl(0 {vdd} 2n {vdd} 2.1n {vdd})
Vc7 c7_source 0 pwl(0 0 2n 0 2.1n 0)
Vc6 c6_source 0 pwl(0 0 2n 0 2.1n 0)
Vc5 c5_source 0 pwl(0 0 2n 0 2.1n 0)
Vc4 c4_source 0 pwl(0 0 2n 0 2.1n 0)
Vc3 c3_source 0 pwl(0 0 2n 0 2.1n 0)
Vc2 c2_source 0 pwl(0 0 2n 0 2.1n 0)
Vc1 c1_source 0 pwl(0 0 2n 0 2.1n 0)
Vc0 c0_source 0 pwl(0 {vdd} 2n {vdd} 2.1n {vdd})
Rr7 r7_source r7 1k
Rr6 r6_source r6 1k
Rr5 r5_source r5 1k
Rr4 r4_source r4 1k
Rr3 r3_source r3 1k
Rr2 r2_source r2 1k
Rr1 r1_source r1 1k
Rr0 r0_source r0 1k
Rc7 c7_source c7 1k
Rc6 c6_source c6 1k
Rc5 c5_source c5 1k
Rc4 c4_source c4 1k
Rc3 c3_source c3 1k
Rc2 c2_source c2 1k
Rc1 c1_source c1 1k
Rc0 c0_source c0 1k

xdut vdd 0 vref r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 vbias alykvco_dac

* the real varactor load, its tank nodes held at the running common mode
xvaractor 0 lp ln vtune vbias alykvco_varactor
vtank_p lp 0 1.0
vtank_n ln 0 1.0
vtune vtune 0 0.55

* KLU: the same solution as ngspice's default solver, in about four fifths of its time
.options klu
.control
save vbias xvaractor.gp
let supply = @vdd[dc]

* A code whose run or measure fails keeps these values and fails the figures.
let final = vector(64) * 0 - 1
let settle = vector(64) * 0 + 1
let error_at_en = vector(64) * 0 + 1

let code = 0
while code < 64
  let row = floor(code / 8)
  let column = code - 8 * row
  unset settled settle_time

  * final value, from the operating point at the code
  let bit = 0
  while bit < 8
    set bit = "$&bit"
    let level = supply * (bit eq row)
    set level = "$&level"
    alter vr$bit pwl = [ 0 $level 1 $level ]
    let level = supply * (bit eq column)
    set level = "$&level"
    alter vc$bit pwl = [ 0 $level 1 $level ]
    let bit = bit + 1
  end
  op
  let settled = v(xvaractor.gp)
  set settled = "$&settled"

  * step from code 0, every line with a 100 ps edge
  let bit = 0
  while bit < 8
    set bit = "$&bit"
    let start = supply * (bit eq 0)
    set start = "$&start"
    let level = supply * (bit eq row)
    set level = "$&level"
    alter vr$bit pwl = [ 0 $start 2n $start 2.1n $level ]
    let level = supply * (bit eq column)
    set level = "$&level"
    alter vc$bit pwl = [ 0 $start 2n $start 2.1n $level ]
    let bit = bit + 1
  end
  tran 0.5n 560n

  * Settling ends at the first sample after the last one outside 9.4 mV, so the
  * figure errs late by at most one 0.5 ns step. A trace still outside at its
  * end leaves the code unmeasured.
  let outside = abs(v(xvaractor.gp) - $settled) gt 9.4m
  let last_outside = vecmax(outside * vector(length(time)))
  if last_outside < length(time) - 1
    let settle_time = time[last_outside + 1] - 2n
    let settle_time = settle_time * (settle_time gt 0)
    set settle_time = "$&settle_time"
  end
  let error = vecmax(abs(v(xvaractor.gp) - $settled) * (time ge (2n + hold)))
  set error = "$&error"
  setplot const
  let final[code] = $settled
  let settle[code] = $settle_time
  let error_at_en[code] = $error
  destroy all
  let code = code + 1
end

* figures
let lsb = (final[63] - final[0]) / 63
let line = final[0] + lsb * vector(64)
let inl = abs(final - line) / lsb
let steps = final[1,63] - final[0,62]
let dnl = abs(steps / lsb - 1)
let settle_max_ns = vecmax(settle) * 1e9
let worst_code = vecmax(vector(64) * (settle ge vecmax(settle)))
let error_at_en_lsb = vecmax(error_at_en) / lsb
let inl_max_lsb = vecmax(inl)
let dnl_max_lsb = vecmax(dnl)
let vbias_code63 = final[63]
echo "settle_max_ns = $&settle_max_ns"
echo "settle_worst_code = $&worst_code"
echo "error_at_en_lsb = $&error_at_en_lsb"
echo "inl_max_lsb = $&inl_max_lsb"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "vbias_code63 = $&vbias_code63"
.endc

.end
