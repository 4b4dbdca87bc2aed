* alykvco_map in d_cosim (Icarus), driving the bank and DAC inputs

* A missing .vvp does not stop ngspice, it hangs the transient. make writes this file
* after the .vvp, so a bench run before make fails at once on the include instead.
.include $ROOT/build/rtl/alykvco_map_cosim.built

* Start a bench with CLK low. Icarus starts every input at 0, and a CLK that is high
* at time 0 clocks the flops before the logic has settled, so the code stays x.
.subckt alykvco_map_cosim VDD VSS CLK RST_N BAND3 BAND2 BAND1 BAND0
+ OFFSET5 OFFSET4 OFFSET3 OFFSET2 OFFSET1 OFFSET0 SLOPE5 SLOPE4 SLOPE3 SLOPE2 SLOPE1 SLOPE0
+ BQ3 BQ2 BQ1 BQ0 R7 R6 R5 R4 R3 R2 R1 R0 C7 C6 C5 C4 C3 C2 C1 C0

* input thresholds at mid-supply
ainputs [%vd(CLK VSS) %vd(RST_N VSS) %vd(BAND3 VSS) %vd(BAND2 VSS) %vd(BAND1 VSS) %vd(BAND0 VSS)
+ %vd(OFFSET5 VSS) %vd(OFFSET4 VSS) %vd(OFFSET3 VSS) %vd(OFFSET2 VSS) %vd(OFFSET1 VSS) %vd(OFFSET0 VSS)
+ %vd(SLOPE5 VSS) %vd(SLOPE4 VSS) %vd(SLOPE3 VSS) %vd(SLOPE2 VSS) %vd(SLOPE1 VSS) %vd(SLOPE0 VSS)]
+ [clk_d rst_n_d band3_d band2_d band1_d band0_d offset5_d offset4_d offset3_d offset2_d offset1_d offset0_d
+ slope5_d slope4_d slope3_d slope2_d slope1_d slope0_d] map_threshold
.model map_threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* the RTL, MSB first in each vector
* ngspice lowercases this line, so the path to the .vvp must have no capitals.
amap [clk_d rst_n_d band3_d band2_d band1_d band0_d offset5_d offset4_d offset3_d offset2_d offset1_d offset0_d
+ slope5_d slope4_d slope3_d slope2_d slope1_d slope0_d]
+ [bq3_d bq2_d bq1_d bq0_d
+ r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d] map_rtl
.model map_rtl d_cosim delay=100p simulation="ivlng" sim_args=["$ROOT/build/rtl/alykvco_map_cosim.vvp"]

* logic driver, 100 ps edges behind 1 kOhm
* An x output sits at mid-supply, where the DAC and bank show it.
aoutputs [bq3_d bq2_d bq1_d bq0_d
+ r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [%vd(bq3_s VSS) %vd(bq2_s VSS) %vd(bq1_s VSS) %vd(bq0_s VSS)
+ %vd(r7_s VSS) %vd(r6_s VSS) %vd(r5_s VSS) %vd(r4_s VSS) %vd(r3_s VSS) %vd(r2_s VSS) %vd(r1_s VSS) %vd(r0_s VSS)
+ %vd(c7_s VSS) %vd(c6_s VSS) %vd(c5_s VSS) %vd(c4_s VSS) %vd(c3_s VSS) %vd(c2_s VSS) %vd(c1_s VSS) %vd(c0_s VSS)] map_driver
.model map_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
rbq3 bq3_s BQ3 1k
rbq2 bq2_s BQ2 1k
rbq1 bq1_s BQ1 1k
rbq0 bq0_s BQ0 1k
rr7 r7_s R7 1k
rr6 r6_s R6 1k
rr5 r5_s R5 1k
rr4 r4_s R4 1k
rr3 r3_s R3 1k
rr2 r2_s R2 1k
rr1 r1_s R1 1k
rr0 r0_s R0 1k
rc7 c7_s C7 1k
rc6 c6_s C6 1k
rc5 c5_s C5 1k
rc4 c4_s C4 1k
rc3 c3_s C3 1k
rc2 c2_s C2 1k
rc1 c1_s C1 1k
rc0 c0_s C0 1k
.ends alykvco_map_cosim
