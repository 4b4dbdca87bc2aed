alykvco_dac from its reference: VREF current and VBIAS at codes 0, 32 and 63, into the varactor cell

* 1.2 V through 200 Ohm, the output of a small reference buffer
Vdd vdd 0 {vdd}
Vref ref_source 0 {vref}
Rref ref_source vref 200

* one-hot row and column lines, set for each code below
Vr7 r7 0 0
Vr6 r6 0 0
Vr5 r5 0 0
Vr4 r4 0 0
Vr3 r3 0 0
Vr2 r2 0 0
Vr1 r1 0 0
Vr0 r0 0 0
Vc7 c7 0 0
Vc6 c6 0 0
Vc5 c5 0 0
Vc4 c4 0 0
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0

xdut vdd 0 vref r7 r6 r5 r4 r3 r2 r1 r0 c7 c6 c5 c4 c3 c2 c1 c0 vbias alykvco_dac

* the varactor load, its tank nodes held at the running common mode
xvaractor 0 lp ln vtune vbias alykvco_varactor
vtank_p lp 0 1.0
vtank_n ln 0 1.0
vtune vtune 0 0.55

* 1 uA into VBIAS, switched on for the output resistance
Itest 0 vbias 0

* KLU: the same solution as ngspice's default solver, in about four fifths of its time
.options klu
.control
let supply = @vdd[dc]
let reference = @vref[dc]

* A code whose operating point fails keeps these values and fails the figures.
let vbias_at = vector(3) * 0 - 1
let iref_at = vector(3) * 0 - 1
let rout_at = vector(3) * 0 - 1

let index = 0
foreach code 0 32 63
  let row = floor($code / 8)
  let column = $code - 8 * row
  let bit = 0
  while bit < 8
    set bit = "$&bit"
    let level = supply * (bit eq row)
    set level = "$&level"
    alter vr$bit dc = $level
    let level = supply * (bit eq column)
    set level = "$&level"
    alter vc$bit dc = $level
    let bit = bit + 1
  end
  alter itest dc = 0
  op
  let settled = v(vbias)
  let current = -i(vref)
  set settled = "$&settled"
  set current = "$&current"
  alter itest dc = 1u
  op
  let loaded = v(vbias)
  set loaded = "$&loaded"
  setplot const
  let vbias_at[index] = $settled
  let iref_at[index] = $current
  let rout_at[index] = ($loaded - $settled) / 1u
  destroy all
  let index = index + 1
end

* figures
let iref_ua = vecmax(iref_at) * 1e6
let vbias_code0_mv = vbias_at[0] * 1000
let vbias_code32_v = vbias_at[1]
let vbias_code63_v = vbias_at[2]
let full_scale_ratio = vbias_at[2] / (reference * 63 / 64)
let rout_code32_kohm = rout_at[1] / 1000
let rout_code63_kohm = rout_at[2] / 1000
echo "iref_ua = $&iref_ua"
echo "vbias_code0_mv = $&vbias_code0_mv"
echo "vbias_code32_v = $&vbias_code32_v"
echo "vbias_code63_v = $&vbias_code63_v"
echo "full_scale_ratio = $&full_scale_ratio"
echo "rout_code32_kohm = $&rout_code32_kohm"
echo "rout_code63_kohm = $&rout_code63_kohm"
.endc

.end
