* alykvco_bank differential parallel resistance and capacitance at 2.87 GHz, bands 0, 8 and 15

.csparam vdd={vdd}
vsupply vdd 0 {vdd}

* band bits behind 1 kOhm
vb3 b3_source 0 0
vb2 b2_source 0 0
vb1 b1_source 0 0
vb0 b0_source 0 0
rb3 b3_source b3 1k
rb2 b2_source b2 1k
rb1 b1_source b1 1k
rb0 b0_source b0 1k

* LP and LN in antiphase about mid-rail, 1 V differential
vcommon common 0 {vdd/2}
vlp lp common dc 0 ac 0.5
vln ln common dc 0 ac 0.5 180

xbank vdd 0 lp ln b3 b2 b1 b0 alykvco_bank

* KLU: the same solution as ngspice's default solver, in about four fifths of its time
.options klu
.control
foreach band 0 8 15
  if $band = 0
    alter vb3 dc = 0
    alter vb2 dc = 0
    alter vb1 dc = 0
    alter vb0 dc = 0
  end
  if $band = 8
    alter @vb3[dc] = $&vdd
  end
  if $band = 15
    alter @vb3[dc] = $&vdd
    alter @vb2[dc] = $&vdd
    alter @vb1[dc] = $&vdd
    alter @vb0[dc] = $&vdd
  end
  ac lin 1 2.87g 2.87g

  * admittance between LP and LN from the current into each end
  let ydiff = (i(vln) - i(vlp)) / 2
  let rp = 1e-3 / real(ydiff)
  let cdiff = imag(ydiff) / (2 * pi * 2.87g) * 1e15

  * the common part of the two currents gives C(LP) - C(LN) to ground
  let imbalance = -imag(i(vlp) + i(vln)) / (pi * 2.87g) * 1e15
  echo "rp_kohm_band$band = $&rp"
  echo "cdiff_ff_band$band = $&cdiff"
  echo "cimbalance_ff_band$band = $&imbalance"
  destroy all
end
.endc
.end
