# alykvco

alykvco is a 2.87 GHz LC VCO hard macro on SKY130 (1.71 to 1.89 V, -20 to 85 C) for the
microwave generator of an NV-centre magnetometer. A fractional-N loop steps it finely across
the ODMR resonance, so its gain must stay flat from band to band. A 4-bit MIM bank selects
one of sixteen bands, and the bias of the MOS varactors follows the band code through a
small SystemVerilog map and a 6-bit string DAC, so the bank and the varactor bias are
steered together. Every frequency in this project is an average over many settled periods,
read by the project's own Tcl extractor, and never one pair of zero crossings.

All six leaf cells are transistor schematics, and the core (pair, tail, bank and varactors) is
drawn in Magic with zero DRC errors and an LVS match. Every row of the main configuration
simulates the extracted core, with the DAC and the output buffer as schematics, and the
core's own start-up row is judged on the extracted layout alone. The band-to-bias map has a
self-checking Icarus bench, a reset test and a pass through the kit's stock OpenROAD flow. The
real-number model and its mismatch run are described under "The model" below. The datasheet
(`doc/datasheet.md`), which `make datasheet` generates from the figure tables of the CI run,
gathers every row with its limit and its figure at each corner.

Four faults are planted by `signoff run` in CI, each in a copy of the project: the output
buffer's enable switch with its source on VSS (the supply current row must fail), the bank's dummy
unit wired into bit 3 (the model's overlap of adjacent bands), a varactor tub without its body
tie (LVS of the core) and the map without saturation (the map bench).

## Block diagram

```
 IREF, EN, ATRIM ──► alykvco_tail ──TAIL──► alykvco_pair ──┐
                          │ IREF (reference gate)          │
                          │           alykvco_bank ────────┤◄── B3..B0 (band_q)
                          │           alykvco_varactor ────┤◄── VTUNE (1 kOhm, 20 pF)
                          │                 ▲ VBIAS        ├── LP, LN ══ coil 3 nH, Q 8
                          ▼                 │              │
                    alykvco_buffer ◄────────┼──────────────┘
                          │ OUTP, OUTN      │
                          ▼           alykvco_dac ◄── VREF 1.2 V
                    CML latch (load)        ▲ R7..R0, C7..C0 (row, column)
                                            │
            clk, rst_n, band, offset, slope ─► alykvco_map (SV) ──► band_q
```

alykvco_core (SPICE) holds the pair, the tail, the bank and the varactors, the part that is
drawn. alykvco (SPICE) adds the DAC and the buffer. The map, the coil, the loop-filter end
of VTUNE, the reference sources and the latch are outside the SPICE top level. The map
registers the DAC code as one-hot row and column selects on the same clock edge as the band,
so the DAC carries no decoder of its own.

## Results

The rows of the main configuration simulate the extracted core (the project's own Magic
extraction, with its wiring capacitance) with the DAC and the buffer as schematics, tagged
"extracted" below. The core's start-up row runs the core alone on sign-off's extraction. Corners
are typical (tt, 1.8 V, 27 C), slow (ss, 1.71 V, -20 C, high R and C) and fast (ff, 1.89 V,
85 C, low R and C). The trim bench searches the word at each corner and then measures, so the
range, overlap and trimmed KVCO rows are after trim, and the untrimmed KVCO uses the default
word. The runs that made each row are named under the table, and their logs are in `results/`.

| Row (specification) | Limit | tt | slow | fast | Unit | Netlist |
|---|---|---|---|---|---|---|
| Lowest f of bands 0 and 15, Vtune 0.3 to 0.8 V, after trim | at most 2.82 | 2.746 | 2.754 | 2.725 | GHz | extracted |
| Highest f of bands 0 and 15, Vtune 0.3 to 0.8 V, after trim | at least 2.92 | 3.052 | 3.111 | 2.983 | GHz | extracted |
| Overlap of bands 7 and 8, after trim | at least 20 | 41.3 | 30.0 | 52.4 | % | extracted |
| Overlap of bands 7 and 8, default word, 5 mismatch samples | at least 20 | 33.9 to 34.9 | | | % | extracted |
| Least centre KVCO, bands 0, 5, 10, 15, untrimmed and trimmed | at least 40 | 87.5 | 78.5 | 91.5 | MHz/V | extracted |
| Greatest centre KVCO, same points | at most 120 | 101.9 | 102.3 | 102.5 | MHz/V | extracted |
| KVCO largest over smallest, after trim | at most 1.3 | 1.020 | 1.033 | 1.036 | | extracted |
| KVCO largest over smallest, default word (printed) | none | 1.073 | 1.065 | 1.090 | | extracted |
| EN to 300 mV peak differential at the buffer, band 15 | at most 200 | 2.58 | 3.13 | 1.77 | ns | extracted |
| Settled buffer swing into the latch, band 15 | at least 300 | 775 | 905 | 636 | mV | extracted |
| Supply current (VDD and VREF), band 8, 0.55 V, default word | at most 9 | 6.08 | | | mA | extracted |
| Frequency at the buffer, band 8, 0.55 V, default word | 2.77 to 2.97 | 2.8843 | | | GHz | extracted |
| Phase noise at 1 MHz, Leeson estimate (stretch) | at most -110 | -115.7 (estimate) | -116.8 (estimate) | -114.5 (estimate) | dBc/Hz | extracted |
| Core alone with its coil, EN to 300 mV across LP and LN | at most 200 | 1.03 | 2.19 | 0.95 | ns | extracted (sign-off's) |
| Model against transistors, bands 0, 7, 15 | at most 0.5 | 0.11 | 0.09 | 0.12 | % | model against extracted |
| Least overlap of all band pairs, model with mismatch, 3 samples | at least 20 | 40.2 to 42.6 | 27.6 to 31.6 | 51.3 to 51.7 | % | model |
| Map bench failures, unknown bits after reset | 0, 0 | 0, 0 | | | | RTL in Icarus |
| Map worst slack at its slow and fast corners, routing and DRC violations | at least 0, 0 | 0.379 ns, 0 | | | | routed layout |

Every figure in the table comes from the CI run of commit e71e0be (`bash .ci/run` on a clean
clone, see "Run time"), whose bench logs are kept in `results/` (`trim_*`, `step78_tt.txt`,
`enable_*`, `supply_tt.txt`, `noise_*`, `model_ss_-20C_1.71V.txt`, `core_signoff.txt`). The map's
records (`results/map_*.txt`) are from earlier runs of the same, unchanged map.

The phase-noise row is a Leeson estimate, as the specification defines it, since ngspice has no
periodic noise analysis. It takes the coil's Q of 8, the simulated swing, the noise factor that
.noise gives at the DC balance point (9.8 at typical, most of it the NMOS pair), and the
tail's noise at 2f0, which only the oscillation converts and which the bench estimates as (4/9)
gamma gm R. The small-signal factor counts the pair at full gain all the time, so the estimate
errs high, and it counts no 1/f noise at all. Beside it the noise bench prints the low-frequency
terms of the estimate by the impulse sensitivity function: two frequency runs with the tail
current stepped by +/-20 uA give the pushing, and a .noise with its input at TAIL gives the tail
current's noise at 1 MHz, split into the bias (everything upstream of the tail legs), the legs'
1/f and the legs' white noise. Taken as FM through the pushing, which equals the function's
Gamma_dc term at TAIL, they come to -112.7, -112.8 and -113.7 dBc/Hz in all at typical, slow and
fast, with a pushing of 116.5, 129.6 and 94.9 kHz/uA. No row reads them. The whole estimate by the
impulse sensitivity function, -111.8 dBc/Hz at typical, comes from `make phase-noise` (see "The
tail and its bias"). The FM that the 3 kOhm poly bias resistors put on the varactor gates comes
to -127.3 dBc/Hz at typical (-128.9 at slow, -126.4 at fast), up from -131.1 before the new DAC
and tail: of the gate's 9.7 nV/rtHz at typical, 6.9 come from the bias resistor as before, and the
rest, which rose from about 2 to 6.7 nV/rtHz, fits the thermal noise of the DAC's new output
resistance of about 4 kOhm (`results/noise_*.txt`).

The trim search chose offset 38 and slope 3 at typical, 40 and 3 at slow, and 38 and 2 at fast.
One DAC code moves band 0's centre KVCO by several per cent near the 100 MHz/V target, so at slow
and fast no word brought both end bands within 2 %, and the search kept the nearest one (2.3 and
2.5 % from the target at the worst end band; 1.9 % at typical).

The tune records (`results/tune_*.txt`) were made before the quiet tail and the new DAC, with
the earlier default word 33/3, and were not repeated. With that word and circuit, `make tune` put
band 0 at Vtune 0.8 V at 3.030, 3.072 and 2.970 GHz
at typical, slow and fast, and band 15 at 0.3 V at 2.741, 2.742 and 2.722 GHz, all on the
extracted core. Within a band, KVCO is 94 to 114 MHz/V between 0.3 and 0.55 V but falls to
-4.3 to 51 MHz/V between 0.55 and 0.8 V, because the varactors reach their depletion floor as
VBIAS - VTUNE falls. At slow the default word leaves bands 0 and 1 slightly negative there
(-2.4 and -4.3 MHz/V), which the trimmed word (offset 39) removes. The band step at 0.55 V is
9.5 to 27.5 MHz, largest in the upper bands at slow. With the default word the adjacent bands
overlap by 27 to 66 % at typical and 46 to 75 % at fast, but at slow, where the untrimmed spans
are smallest, bands 1/2 and 3/4 leave gaps of up to 5 % of a span (`results/tune_*.txt`). The
specification's overlap rows are judged after trim, on transistors at bands 7 and 8 and on the
model for every pair.

## The model

`model/alykvco_vco.sv` is a real-number VCO that instantiates the map and computes the
frequency from the lossy tank, w^2 = 1/(LC) - Rs^2/L^2, with the coil of `tb/coil.spice`. C is
the sum of the bank's capacitance at the band code, the varactors' large-signal capacitance at
the gate bias that the DAC gives for the map's code, and the rest of the core's and the buffer's
capacitance, including the running pair's share. The model bench (`tcl/model.tcl`) measures every
one of these inside its own run at the corner that it judges:

| Parameter | Block run |
|---|---|
| bank capacitance and loss per band | AC of the extracted core with EN low at each of the 16 band codes |
| varactor C against VBIAS - VTUNE | the core with EN low, driven differentially at the least and greatest reference amplitude |
| DAC transfer | operating points of the DAC alone from 1.2 V through 200 Ohm, all 64 codes |
| buffer's input capacitance | the buffer alone with its latch load, driven the same way |
| amplitude and running pair's share | the core alone oscillating at bands 3 and 12, Vtune 0.3, 0.55 and 0.8 V, fed as in the whole circuit |

None of these is fitted to the nine points that the bench then checks (bands 0, 7 and 15 at
0.3, 0.55 and 0.8 V with the default word): the reference oscillations use other bands and the
core without its DAC, buffer and latch. The model came within 0.11, 0.09 and 0.12 % of the
whole circuit on transistors at typical, slow and fast in the CI run. The mismatch
bench (`tcl/model_mc.tcl`) runs the same block runs for one mismatch sample, with the reference
oscillations at Vtune 0.3 and 0.8 V only and the varactor table at their mean amplitude, and
gives the least overlap of all 15 adjacent band pairs. Every bank MIM is its own instance in the
extraction, and each varactor one instance whose single draw is sized for one of its ten
fingers, which overstates its spread (see the design notes). It first trims the word on the model, with the same search, target and
bounds as the trim bench, because the product always runs trimmed. At that word the least
overlap over three samples is 40.2 to 42.6 % at typical, 27.6 to 31.6 % at slow and 51.3 to
51.7 % at fast in the CI run. The quiet tail's smaller swing narrowed the bands' spans, which
took the least overlap at slow down from 41.8 to 42.4 % on the tail before it. The first drawing missed the row at slow (19.50 to 23.83 %, each time at bands
3 and 4), because the switch nodes of different bits coupled along their wiring and the bits no
longer added. The design notes give the cause and the two attempts. With the dummy unit wired
into bit 3 (the planted fault), CI's run on a patched copy put all nine samples of the three
corners below the limit, at -48.96 to 0.84 %, and the buffer fault read 10.59 mA.

## The tail and its bias

The tail current is mirrored from a 100 uA reference, and any noise that it carries at 1 MHz
moves f through the pushing (about 110 kHz/uA at typical), so the tail is built for low noise
at low frequency. Its units are nfet_01v8 at L 2 (W 96) with 400 Ohm of poly degeneration per
100 uA, and a low-Vt cascode (TD to TAIL) holds their drains while TAIL rises by about 0.25 V as
the tank starts. The cascode is also the enable: EN low pulls its gate down, and the unit gates
stay biased. The legs give 2.0 mA, and ATRIM adds 0.5 and 1.0 mA.

The gates (NBIAS) come from a 1 mA copy of the reference (NREF) through a 1.27 MOhm poly filter
onto about 55 pF (the gates and 30 pF of MOS capacitance), a corner near 2 kHz. The cascode's
bias has its own 210 kOhm, 6 pF filter. A bypass shorts both filters while EN is low and for
about 130 to 150 ns after it rises (a poly and MIM delay into an inverter), so that NBIAS settles to
NREF within a few ns of any kick at start-up. The filters carry no DC current, so the bias
after the bypass opens is the one that the bypass held. The frequency runs start with the
bypass's delay capacitor empty, as just after EN, and end before it opens. The buffer's tail
sits on IREF, the reference's own gate, so its kicks never reach NBIAS.

`make phase-noise` estimates the phase noise by the impulse sensitivity function (ISF) on the
extracted core at band 8 and 0.55 V, with the default word (code 39). It injects 10 fC at 12
phases into each point (across LP and LN, each pair device, the tail) and reads the phase step 20
to 25 ns later against a run without impulses at the same 8 ps step (within 0.32 % of 1 ps runs
in `results/isf_step_tt_27C_1.8V.txt`), weights each device's white
noise by its gm(t), and brings the tail's low-frequency noise in through the pushing, which a
+/-20 uA tail step confirms (116.5 kHz/uA from the step, 118.3 from Gamma_dc at typical). Its
estimates at 1 MHz, all on the extracted core (the unfiltered tail at code 36 of the earlier
default word 33/3):

| Source | Unfiltered tail | This tail | Unit |
|---|---|---|---|
| Tail bias and everything upstream of the legs | -88.4 | -118.9 | dBc/Hz |
| Tail legs' 1/f | -102.9 | -118.8 | dBc/Hz |
| Tail legs' white noise | -111.6 | -115.2 | dBc/Hz |
| Coil | -124.2 | -124.1 | dBc/Hz |
| NMOS and PMOS pairs, white | -125.6, -125.6 | -125.3, -125.4 | dBc/Hz |
| Total | -88.2 | -111.8 | dBc/Hz |

The records are `results/phase_noise_unfiltered_tail_tt_27C_1.8V.txt` and
`results/phase_noise_tt_27C_1.8V.txt`. The full run took 1425 CPU-s at typical with six ngspice
workers (995 CPU-s for the unfiltered tail, before the quiet tail made each run dearer). At slow and fast the pushing-only mode
(two step runs and a .noise) gives 129.6 and 95.3 kHz/uA and -112.8 and -113.7 dBc/Hz from the
tail's low-frequency noise (`results/pushing_*`). The ISF takes gamma from the kit's own .noise
(1.69 for the NMOS pair, 0.84 for the PMOS pair and 0.72 for the degenerated tail legs at
typical), which is why its white terms
sit above the Leeson estimate's.

## The DAC

alykvco_dac is a string of 64 res_high_po units of about 205 Ohm with four more above the top
tap, so code 63 gives 0.93 x 63/64 of VREF (1.096 V at typical), and it draws 76 to 96 uA from
1.2 V through 200 Ohm, the output of a small reference buffer, at slow, typical and fast. The
map's one-hot selects close one tap switch and one group switch. Rows 0 to 4 are low-Vt NMOS,
row 5 low-Vt NMOS in isolated p-wells, and rows 6 and 7 low-Vt PMOS with low-Vt NMOS beside
them, which carry the charge while VBIAS is still below the PMOS threshold. A 19 pF nfet_01v8
reservoir holds VBIAS while the tank starts. The output resistance is at most 4.2 kOhm, so a step
from code 0 takes up to 406 ns at slow to come within half an LSB at the varactor gates
(`results/review_dac_settle_slow.txt`), and the enable bench raises EN 450 ns after the map's
clock edge. The supply bench holds the map's code on the select lines through its operating
point, as the frequency runs do with static selects, and checks that the map then drives the
same code.

## The drawn core

![alykvco_core layout](doc/core_layout.png)

`layout/core.tcl` draws alykvco_core (218 x 891 um) with Magic's own device generators and its
own wires. The PMOS and NMOS pairs are interdigitated with dummies at the row ends, the NMOS pair
sits in an isolated p-well (body on TAIL) in its own deep n-well tub, and the two varactors share
a second tub (body on VTUNE) with their 32 x 32 um blocking MIMs mirrored about the LP/LN axis.
The tail's 48 mirror units (the legs, the 1 mA reference, the input unit and its copy) stand
in six rows turned about their centre, with the cascode, the filters' resistors and MOS
capacitors and the degeneration below them. The bank
is two 4 x 4 arrays of unit MIMs, LP's on the left and LN's mirrored on the right, with bit 3 on a
checkerboard and bit 0 and the dummy on opposite corners. The switch nodes of different bits
are kept apart, with empty tracks, trunk columns and bus pitches between them, and the MIMs of
bits 0, 1 and 2 are 4.8, 4.55 and 4.45 um square against the 4.5 um unit, so that the bits stay
binary with their wiring (see the design notes). LP and LN run on metal 5. The varactor
gates (GP, GN), TAIL, the dummy's switch node (SAD), the tail's drain (TD), its cascode gate
(CASC), the 1 mA reference (NREF) and the bypass's delay node (ED) carry labels so that benches
can probe them. `make core-gds` writes the GDS and the LVS view, `make pex` the project's own
capacitance-only extraction, in which Magic merges parallel devices (165 instances, against
sign-off's own unmerged extraction), and `make core-png` the picture. Sign-off matches that extraction
against the schematic before the main configuration simulates it. Sign-off's extraction put
about 340 fF of wiring on each of LP and LN, against the 100 fF of the schematic's estimate,
so the bank's fixed MIM pair was removed to give the frequency back.

## Sign-off

`signoff` is a tool this project needs. It is installed on the machine (it is not part of
this repository) and judges what the project builds against the locked limits in
`signoff/alykvco.limits.toml` (every row of the specification, in `signoff/alykvco.toml`) and
`signoff/alykvco_core.limits.toml` (the drawn core's DRC, LVS, extraction and start-up, in
`signoff/alykvco_core.toml`). The last line of `signoff run` is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, which `make test` prints. While that list has rows, no release is cut.

## Getting started

```
make tune            # every band at Vtune 0.3, 0.55 and 0.8 V, typical corner
make test            # build from source, signoff run, pending list, tcltest suite
```

`make tune CORNER=ss TEMP=-20 VDD=1.71` (or `CORNER=ff TEMP=85 VDD=1.89`) runs the band sweep
at another corner, and `make trim CORNER=ff` runs the trim search there (`START=56/-8` starts it
from another word than the default). Both go through
`signoff sim`, print each run as it finishes, print frequency and KVCO tagged schematic or
extracted, and keep their log under `results/`. `make phase-noise` runs the estimate by the
impulse sensitivity function at typical (about 24 CPU-minutes) and its pushing-only mode at
`CORNER=ss` and `ff`. `make review-runs` repeats the design-review
runs. `make core-gds` and `make pex` draw and extract the core. `make model-check CORNER=ss`
runs the model bench at a corner and prints the model and the transistors side by side, and
`make model-records` writes the long model sweeps. `make map-rtl` and `make map-flow` run the
map's bench and its OpenROAD flow, and `make datasheet` regenerates `doc/datasheet.md` and its
plots from the last `make test` and the records.

The machine needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, xschem, Magic, Netgen,
KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, tclsh 8.6 and the
SKY130 kit under `PDK_ROOT`. `make datasheet` also needs gnuplot (Debian's gnuplot-nox).
`.ci/run` installs tclsh and make where they are missing and stops on any other missing tool. The project's path must be free of capital letters, because
ngspice lowercases the path to the map's compiled RTL.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| LP, LN | analog | tank nodes, to the off-macro coil |
| VTUNE | analog | tuning voltage, 0.3 to 0.8 V, from the loop filter |
| IREF | analog in | 100 uA bias current into the tail's reference, whose gate also biases the buffer |
| VREF | analog in | 1.2 V reference of the DAC string (76 to 96 uA from a 200 Ohm source) |
| EN | digital in | enables the core tail and the buffer |
| ATRIM1, ATRIM0 | digital in | core tail 2.0, 2.5, 3.0 or 3.5 mA for codes 0 to 3 (1 by default) |
| B3..B0 | digital in | band, from the map's band_q |
| R7..R0 | digital in | DAC row select, one-hot, from the map's row |
| C7..C0 | digital in | DAC column select, one-hot, from the map's column |
| OUTP, OUTN | analog out | CML output into a CML latch input |

The map has clk, rst_n, band[3:0], offset[5:0] and slope[5:0] in, and band_q[3:0], code[5:0],
row[7:0] and column[7:0] out, with code = clamp(offset + round(slope x band / 8), 0, 63) and
code = 8 x row + column. The default word, offset 36 and slope 3, is kept in
`tb/trim_default.spice`. On the extracted core it gives a centre KVCO of 87.5 to 94.0 MHz/V at
typical, 78.5 to 83.5 at slow and 91.5 to 99.7 at fast (CI run, trim bench). It was 33/3 until
the quiet tail left bands 7 and 8 too little overlap at its codes (see the design notes).

A legal trim word keeps every band's code from 32 to 56. Bands 0 and 15 have the lowest and
highest codes, so the offset and offset + round(15 x slope / 8) must both lie in that range (36/3
gives codes 36 to 42, and 56/-8 gives 56 down to 41). Below code 32 the varactors work on their
depletion branch, where the tuning slope turns over and KVCO goes negative. On the extracted core
at slow, band 15 reads -1.5 MHz/V at code 28 and 26.7 MHz/V at code 32, and band 0 17.1 and 52.2
MHz/V. At fast both end bands are positive from code 24 (`results/review_turnover_*.txt`). Above
code 56, KVCO passes its peak and falls as the code rises. At slow, band 0 reads 131.2 MHz/V at
code 50 and 136.3 MHz/V at code 56 (`results/trim_from_56_m8_ss_-20C_1.71V.txt`), and 136.0 and
135.5 MHz/V at codes 62 and 63 (design review, DR18). No run has gone above code 45 at typical or
fast, so the upper bound rests on slow alone. The map still saturates at 0 and 63, so the trim
search steps a band up from any point whose KVCO is not positive and down from any point past
the peak.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | the six leaf cells, netlisted by `make netlist` into build/xschem/ |
| spice/ | alykvco_core and alykvco |
| layout/ | the Magic script that draws alykvco_core, and the script for its picture |
| rtl/ | alykvco_map.sv |
| model/ | the real-number SystemVerilog VCO and its point driver |
| flow/ | the map's configuration and constraints for the OpenROAD flow |
| tb/ | bench parts (coil, loop filter, latch load, map in d_cosim), the decks and the map's Icarus bench |
| tcl/ | raw-file reader, frequency extractor, run scheduler, the trim, sweep, noise, phase-noise (ISF), model, map and datasheet commands |
| tests/ | the tcltest suite (`tclsh tests/all.tcl`), with its inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the two configurations, the copies of the locked limits, and the pending list |
| review/ | configurations for `signoff sim` only: the crossed corners and the review runs on leaf schematics |
| doc/ | the datasheet with its plots, design notes, the design-review table and the layout picture |
| results/ | recorded runs |

## Run time

A frequency run lasts 56 ns of simulated time at a 4 ps step and averages from 42 ns, once the
varactor gates have settled. Every deck asks for ngspice's KLU solver, which gives the same
solution as the default one in less time, except the decks with a noise analysis, which ngspice
does not run under KLU. Each frequency command starts half of the cores as ngspice workers and
sign-off runs two commands at once, so that eight runs share the eight cores; a run's CPU time
does not grow with the number at once (see "CI over its CPU budget" in doc/design_notes.rst).
The figures below come from the CI run of `bash .ci/run` on a clean clone of commit e71e0be
(empty HOME, 8 cores). ngspice reports elapsed analysis time, which equals its CPU time while it
has a core to itself.

| Bench | Runs | tt | slow | fast | Taken from |
|---|---|---|---|---|---|
| trim | 24 frequency runs a corner | 573 s | 585 s | 521 s | sum of the runs' analysis times |
| step78 | 4 frequency runs a sample, 5 samples at tt | 463 s | | | the same |
| noise | 5 frequency runs, three .noise analyses | 114 s | 118 s | 122 s | the bench's own count of its five runs |
| model | block runs, the model in Icarus, 9 frequency runs | 306 s | 305 s | 324 s | the bench's own count of its runs' CPU |
| model_mc | block runs and the model's trim, 3 samples a corner | 205 s | 234 s | 255 s | the same, summed over the samples |
| enable | one 540 ns run with the map in d_cosim | 124 s | 122 s | 102 s | wall time of the run in CI (its folder's times); the bench does not count it |
| supply | one 90 ns run with the map in d_cosim | 50 s | | | the same |
| phase_noise (make target, not in CI) | 10 long runs, 2 step runs, a .noise | 1425 s | | | the bench's own count, six runs at once, in an earlier session |
| pushing (make target, not in CI) | 2 step runs and a .noise | | 128 s | 114 s | the same, before the KLU solver |

A frequency run of the trim bench averaged 23.9, 24.4 and 21.7 s at typical, slow and fast in
this CI run, with a longest of 31 s at slow (30 s at typical), against the budget of 60 CPU-s for
a frequency run at slow. The whole CI run took 101.0 CPU-minutes (5942 s user and 117 s system,
`/usr/bin/time` around `.ci/run`), against the 200 CPU-minutes that a 2-core machine allows in
CI's two hours, and 24.0 minutes of wall time, within the aim of 30 minutes. It ended with
`SIGNOFF PASS` for alykvco (18 of 18 rows, 3 of 3 faults), `SIGNOFF PASS` for alykvco_core,
`signoff/pending` holding only the undrawn DAC, buffer and macro with their three locked rows
(dac_monotonic, buffer_startup and macro_startup, which no configuration includes yet) and the
open design-review faults DR15, DR17 and DR19, and `400 passed, 0 failed`.

The CPU time of the same runs varies from one CI run to the next on this machine, whose speed
moves with the other work that it shares, by up to a factor of two. The CI runs of commits
62ee121 and f39901f, whose benches, decks and figures are those above but which started a
quarter of the cores as workers, took 184.7 and 217.3 CPU-minutes and 64.3 and 75.3 minutes,
and their trim runs averaged 41.0 and 49.7 s at slow, with a longest of 55 and 63 s; the one of
commit 97a33b5, with half of the cores as here, 229.1 CPU-minutes and 55.6 minutes. On days like
those the longest frequency run at slow came within 5 CPU-s of its budget of 60 or went over it.
About 40 % of each frequency run is the DAC's static transistors (see the design notes).
