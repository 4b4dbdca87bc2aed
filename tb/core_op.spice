* alykvco_core operating point at each ATRIM code: the tail legs and their cascode against Vdsat, tail current

.include tb/coil.spice

.csparam vdd={vdd}
vsupply vdd 0 {vdd}
iref vdd iref 100u
vtune vtune 0 0.55
vbias vbias 0 0.8
ven en 0 {vdd}
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vatrim1 atrim1 0 0
vatrim0 atrim0 0 0

* blocks one by one, with an ammeter in the tail
xpair vdd lp ln tail_pair alykvco_pair
vmeter tail_pair tail 0
xtail vdd 0 iref en atrim1 atrim0 tail nbias alykvco_tail
xbank vdd 0 lp ln b3 b2 b1 b0 alykvco_bank
xvaractor 0 lp ln vtune vbias alykvco_varactor
xcoil lp ln alykvco_coil

* KLU: the same solution as ngspice's default solver, in about four fifths of its time
.options klu
.control
foreach code 0 1 2 3
  if $code = 0
    alter vatrim1 dc = 0
    alter vatrim0 dc = 0
  end
  if $code = 1
    alter vatrim1 dc = 0
    alter @vatrim0[dc] = $&vdd
  end
  if $code = 2
    alter @vatrim1[dc] = $&vdd
    alter vatrim0 dc = 0
  end
  if $code = 3
    alter @vatrim1[dc] = $&vdd
    alter @vatrim0[dc] = $&vdd
  end
  op
  let itail = i(vmeter) * 1e3
  let vtail = v(tail)
  let vdrain = v(xtail.td)
  let vsource = v(xtail.st)
  let vdsat = @m.xtail.xmt.msky130_fd_pr__nfet_01v8[vdsat]
  let vdsat_cascode = @m.xtail.xmc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin = (vdrain - vsource - vdsat) * 1e3
  let margin_cascode = (vtail - vdrain - vdsat_cascode) * 1e3
  let iset = 2.0 + 0.5 * $code
  let error = (itail / iset - 1) * 100
  echo "atrim $code: V(TAIL) $&vtail V, V(TD) $&vdrain V, legs' source $&vsource V, Vdsat $&vdsat V and $&vdsat_cascode V, tail $&itail mA against $&iset mA"
  echo "margin_mv_atrim$code = $&margin"
  echo "cascode_margin_mv_atrim$code = $&margin_cascode"
  echo "error_pct_atrim$code = $&error"
  destroy all
end
.endc
.end
