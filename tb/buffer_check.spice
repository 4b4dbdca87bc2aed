alykvco_buffer into the CML latch input: swing, enable time, supply current and input capacitance

.include tb/latch.spice

* supplies, the buffer's own for its current
Vdd vdd 0 {vdd}
Vdd_buffer vdd_buffer 0 {vdd}

* tail reference as in the tail cell, 100 uA into one mirror unit with its degeneration
Iref vdd nbias 100u
xreference nbias nbias nbias_source 0 sky130_fd_pr__nfet_01v8 L=2 W=96 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.74 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 mult=1 m=1
xreference_source nbias_source 0 sky130_fd_pr__res_generic_po W=1 L=12.3

* the latch's own bias, 100 uA into a W=4 L=0.5 diode
Ilatch vdd latch_bias 100u
xlatch_diode latch_bias latch_bias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tank, 1.0 V peak differential at 2.87 GHz around 0.9 V, 50 Ohm a side
Vtank_p tank_p 0 dc 0.9 sin(0.9 0.5 2.87g 0 0 0) ac 0.5
Vtank_n tank_n 0 dc 0.9 sin(0.9 0.5 2.87g 0 0 180) ac 0.5 180
Rtank_p tank_p inp 50
Rtank_n tank_n inn 50

* enable, stepped high at 5 ns by the control block
Ven en_source 0 pwl(0 0 5n 0 5.1n 0)
Ren en_source en 1k

xdut vdd_buffer 0 inp inn outp outn nbias en alykvco_buffer
xlatch outp outn vdd 0 latch_bias alykvco_latch_load

* KLU: the same solution as ngspice's default solver, in about four fifths of its time
.options klu
.control
save inp outp outn en vdd_buffer#branch vtank_p#branch
let supply = @vdd[dc]
set supply = "$&supply"

* input capacitance a side, small signal with the buffer enabled
alter @ven[pwl] = [ 0 $supply 1 $supply ]
ac lin 1 2.87g 2.87g
let admittance = -i(vtank_p) / v(inp)
let cin_ff = imag(admittance) / (2 * pi * 2.87g) * 1e15
set cin_ff = "$&cin_ff"
destroy all

* enable step
alter @ven[pwl] = [ 0 0 5n 0 5.1n $supply ]
tran 5p 40n 0 5p
meas tran t_enable when v(en)=$supply/2 rise=1
let out = v(outp) - v(outn)
let reached = abs(out) ge 0.3
let first_reached = vecmin(time + (1 - reached))
if first_reached >= 1
  echo "error: the buffer output never reached 300 mV peak differential"
  quit 1
end
let t_300mv_ns = (first_reached - t_enable) * 1e9

* settled figures over the last 14 periods
meas tran out_max max out from=35n to=39.878n
meas tran out_min min out from=35n to=39.878n
meas tran idd avg vdd_buffer#branch from=35n to=39.878n
meas tran idd_off avg vdd_buffer#branch from=1n to=4.9n
let swing_mv = (out_max - out_min) / 2 * 1000
let idd_buffer_ma = -idd * 1000
let idd_off_ua = -idd_off * 1e6
echo "swing_mv = $&swing_mv"
echo "t_300mv_ns = $&t_300mv_ns"
echo "idd_buffer_ma = $&idd_buffer_ma"
echo "idd_off_ua = $&idd_off_ua"
echo "cin_ff = $cin_ff"

* Input capacitance under the full tank swing, from the quadrature part of the
* input current's fundamental over the same 14 periods
linearize inp vtank_p#branch
let window = (time ge 35n) * (time lt 39.878n)
let omega = 2 * pi * 2.87g
let cosine = cos(omega * time) * window
let sine = sin(omega * time) * window
let current = -vtank_p#branch
let v_cos = mean(v(inp) * cosine)
let v_sin = mean(v(inp) * sine)
let i_cos = mean(current * cosine)
let i_sin = mean(current * sine)
let cin_large_ff = (i_cos * v_sin - i_sin * v_cos) / (v_cos * v_cos + v_sin * v_sin) / omega * 1e15
echo "cin_large_ff = $&cin_large_ff"
.endc

.end
