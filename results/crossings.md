# Crossed corners

The locked corners tie slow transistors to the cold, low-supply end and fast transistors to the hot,
high-supply end. The specification's ranges (1.71 to 1.89 V, -20 to 85 C) also allow the crossings
below, so we ran each block's shortest bench once at each of them before closing the corners. The
corners are defined in review/crossings.toml, which includes signoff/alykvco.toml and is kept out of
signoff/ because CI runs every configuration there. Every figure is from the schematic netlists, with
the circuit of the commit that added this file.

| Corner | Process | VDD | Temperature | res and cap |
|---|---|---|---|---|
| ss_cold_1v89 | ss | 1.89 V | -20 C | high |
| ss_hot_1v71 | ss | 1.71 V | 85 C | high |
| ff_hot_1v71 | ff | 1.71 V | 85 C | low |
| ff_cold_1v89 | ff | 1.89 V | -20 C | low |
| ss_cold_1v71_rc_low | ss | 1.71 V | -20 C | low |
| ff_hot_1v89_rc_high | ff | 1.89 V | 85 C | high |

Each run was `signoff sim review/crossings.toml BENCH --corner NAME --out
build/signoff/cross-BENCH-NAME` from the project root after `make build`, with `--schematic` for
core_op. The printed summaries of the six runs of a corner are in crossings_NAME.txt.

## Pass conditions

| Bench | A block passes when |
|---|---|
| core_op | the tail current is within 5 % of its set value and V(TAIL) is at least Vdsat + 50 mV, for ATRIM 0 to 3 |
| bank_rp | the differential parallel resistance at 2.87 GHz is at least 8.7 kOhm (5 % of the 433 Ohm tank) at bands 0, 8 and 15 |
| bank_swing | every off switch node stays between 0 and 1.8 V in a running core at band 0 |
| dac_settle | every code settles from code 0 within 60 ns (the hold of the enable bench) and the steps are monotonic |
| buffer_check | the buffer alone reaches 300 mV peak differential into the latch and holds a steady swing |
| enable | the whole circuit at band 15 reaches 300 mV at the buffer within 200 ns of EN and swings at least 300 mV |

## Results

The core_op column gives the least V(TAIL) - Vdsat (always at ATRIM 3) and the range of the tail
current's error. bank_rp gives bands 0, 8 and 15. dac_settle gives the worst settling time, its code
and the largest DNL. buffer_check and enable give the swing and the time to 300 mV.

| Corner | core_op | bank_rp | bank_swing | dac_settle | buffer_check | enable |
|---|---|---|---|---|---|---|
| ss_cold_1v89 | 265 mV, -0.3 to +1.5 %, pass | 36.0, 11.2, 7.55 kOhm, **miss** | 0.421 to 1.512 V, pass | 46.2 ns (code 56), 0.0005 LSB, pass | 828 mV, 5.64 ns, pass | 4.05 ns, 901 mV, pass |
| ss_hot_1v71 | 208 mV, -1.0 to +1.3 %, pass | 37.7, 8.74, 5.50 kOhm, **miss** | 0.352 to 1.340 V, pass | 48.5 ns (code 57), 0.0004 LSB, pass | 797 mV, 5.65 ns, pass | 5.46 ns, 825 mV, pass |
| ff_hot_1v71 | 463 mV, +0.4 to +2.1 %, pass | 34.7, 15.2, 11.5 kOhm, pass | 0.388 to 1.262 V, pass | 30.6 ns (code 57), 0.0003 LSB, pass | 608 mV, 5.81 ns, pass | 5.58 ns, 597 mV, pass |
| ff_cold_1v89 | 529 mV, +0.8 to +2.2 %, pass | 32.9, 18.3, 15.7 kOhm, pass | 0.457 to 1.414 V, pass | 29.1 ns (code 56), 0.0004 LSB, pass | 623 mV, 5.63 ns, pass | 4.19 ns, 654 mV, pass |
| ss_cold_1v71_rc_low | 85 mV, -1.4 to +2.4 %, pass | 31.9, 15.7, 12.4 kOhm, pass | 0.351 to 1.379 V, pass | 29.6 ns (code 49), 0.0005 LSB, pass | 616 mV, 6.33 ns, pass | 6.60 ns, 717 mV, pass |
| ff_hot_1v89_rc_high | 641 mV, +1.4 to +2.8 %, pass | 40.0, 10.5, 6.82 kOhm, **miss** | 0.442 to 1.371 V, pass | 49.0 ns (code 56), 0.0004 LSB, pass | 800 mV, 5.28 ns, pass | 4.10 ns, 767 mV, pass |

Five of the six benches pass at every crossing. The tightest of them are the tail at
ss_cold_1v71_rc_low, 85 mV above Vdsat at ATRIM 3 (87.5 mV at the locked slow corner), and the DAC
at ff_hot_1v89_rc_high, whose code 56 settles in 49.0 ns of the 60 ns hold. Every DNL is below
0.001 LSB, so every DAC step is positive.

## Bank loss at band 15 with the MIM high

The bank misses at band 15 at the three crossings with res and cap high. At band 15 every unit is
switched in, and the loss is the switches' resistance in series with the MIM, so the parallel
resistance goes as 1/(ω²C²Rs). Working back from the figures, Rs is 0.95 to 1.58 Ohm at every
corner, lowest at ff_cold_1v89 and highest at ss_hot_1v71. With the MIM high the bank holds 595 fF
differential at band 15 against 453 fF with it low. That alone lowers the parallel resistance by a
factor of 1.72, and 8.7 kOhm would then need Rs below 1.0 Ohm. ff_hot_1v89_rc_high misses with fast
transistors, which shows that the MIM corner decides this more than the switches' corner.

The locked slow corner misses in the same way. `signoff sim signoff/alykvco.toml bank_rp --corner
slow` gives 36.0, 10.6 and 7.00 kOhm, and fast gives 34.6, 15.8 and 12.2 kOhm. The earlier record of
this bench was at typical only (9.31 kOhm at band 15). Band 8 at ss_hot_1v71 meets the bar by 0.5 %.
The bank was not changed for this record.

## CPU time

The 36 runs took 781 CPU-seconds (user and system time of `signoff sim`, two runs at a time, about
7 minutes of wall time).

| Bench | CPU seconds a corner | All six corners |
|---|---|---|
| core_op | 2.4 to 3.1 | 16 |
| bank_rp | 2.6 to 2.8 | 16 |
| bank_swing | 7.9 to 11.7 | 58.5 |
| dac_settle | 37.1 to 47.9 | 259 |
| buffer_check | 3.3 to 3.9 | 21 |
| enable | 61.1 to 77.4 | 411 |
