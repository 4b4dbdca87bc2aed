Design notes
============

Each entry is a design failure met while building the circuit, with its cause and the fix that
is now in the schematics or benches. Figures are from schematic runs at the corner named. Where
a later change replaced a fix, the entry says so, so the notes read as the history of each
block.

Core and tail
-------------

Tail in triode at slow
~~~~~~~~~~~~~~~~~~~~~~
The first pair (pfet_01v8_lvt W 160, nfet_01v8_lvt W 60) left the tail node at 67 mV in a DC
operating point at slow (ss, -20 C, 1.71 V), so the 25-unit tail sat in triode and the core
drew 1.8 mA instead of 2.5 mA. The PMOS needed 0.85 V of Vsg and the NMOS 0.79 V. We widened
the pair to W 240 (PMOS) and W 120 (NMOS, body on its source) and made the mirror unit W 24,
L 0.5 so that its Vdsat at slow is 0.11 V. The tail keeps 87 to 181 mV above Vdsat for ATRIM 3
to 0 at slow (``make review-runs``, core_op).

Mirror ratio off with the tail's drain voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A plain diode reference sits at about 0.8 V of Vds while the tail sits at 0.2 to 0.9 V, and with
L = 0.5 the tail carried 10 to 26 % more than its ratio. The first cut stacked the mirror unit
under a wide low-Vt device whose gate was the diode node, which left +1.3 to +5.5 % at slow and,
in a later operating-point check, +8 to +10 % at typical and +10 to +12 % at fast, because the
unit's drain (RMID) stayed at 0.17 to 0.27 V while the DC level of TAIL moves from about 0.2 V
at slow to 0.9 V at fast. The stacked device is now a copy of the NMOS pair, and its gate sits
on a copy of one PMOS finger (MPR into a 36 kOhm poly load), so RMID follows TAIL: 0.25, 0.49
and 0.66 V at slow, typical and fast. The tail current is within -2.4 to +3.0 % of its set value
for every ATRIM code at all three corners.

Replica that locked up
~~~~~~~~~~~~~~~~~~~~~~
The first replica took its current from a mirror unit driven by IREF. The operating point then
settled with IREF at 6.7 V: the sink pulled the replica node low, MR1 turned off and the
reference had no path. A poly resistor load makes the replica independent of IREF.

NBIAS slow to recover after start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
As the tank grows, the mean of TAIL rises (0.24 to 0.44 V at slow) and kicks the tail gates
through Cgd. The first cut had a 20 pF MOS capacitor on the reference, which held IREF within
0.5 mV, but the tail gates came back through the regular-Vt enable pass gate of several kOhm
with a time constant near 40 ns, taking the tail current, the swing and f with them. A low-Vt
NMOS switch of about 150 Ohm now ties the tail gates to the reference diode, and the 20 pF
capacitor is gone. NBIAS is within 0.1 mV of its final value 30 ns after the seed at slow and
fast, bands 0 and 15.

Enable without the reference capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Without a reservoir, 100 uA would take about 40 ns to charge the 5 pF of tail gates after EN. A
1.5 pF MIM capacitor is charged to VDD while EN is low and shared onto the tail gates at EN. At
1.25 pF it undershot by 20 to 35 mV, and at 1.8 pF it overshot by 56 mV at slow and drove the
base leg to 2.7 times its value at fast. With 1.5 pF the base leg is within 5 % of its final
value about 20 ns after EN, and the enable bench reaches 300 mV at the buffer 5.0 ns after EN at
slow, against 33.5 ns in the first cut.

Buffer tail gate behind a narrow pass gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Once NBIAS settled fast, the buffer's enable transmission gate (NMOS W 1) became the slowest pole
on the bias: 30 ns after the seed the buffer's tail gate trailed NBIAS by 0.36 mV and the supply
current was 0.37 % off its final value at slow. The NMOS half is now W 10 (0.06 %).

Buffer tail gate off at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The buffer's first enable switch between NBIAS and its tail gate used regular-Vt devices, and at
slow both were off at the NBIAS level. The tail gate floated and the buffer drew 1.0 mA with
411 mV of swing. The switch is a low-Vt transmission gate.

Buffer tail in triode at slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The buffer's tail sat at 0.24 V and carried 1.73 mA at slow. A wider low-Vt pair and a higher
gate bias now leave the tail 0.4 V.

Bank
----

Bank pull-ups on the wrong polarity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In a scratch core the pull-ups of the switched units were driven by the inverted bit, so an
enabled unit had its pull-up and pull-down on together and the supply rose by 2.3 mA at band 15.
They were then driven by the bit itself. The per-unit pull-ups were later removed altogether
(next entry).

Off units loading the tank
~~~~~~~~~~~~~~~~~~~~~~~~~~
Every off unit held its switch nodes at VDD through a fully-on pfet_01v8 W 0.42. The bank's
differential parallel resistance at 2.87 GHz was 1.72 kOhm at band 0, which took the tank from
433 to about 323 Ohm, and in a running core the switch nodes swung 1.27 to 2.26 V, forward-biasing
the pull-up's drain and putting 2.26 V on the off switch's gate oxide. Each bit now holds its
switch nodes through 60 kOhm res_high_po ties from a divider on the inverted bit, at VDD/2 when
off and VSS when on. At fast, band 0, the off nodes now swing 0.47 to 1.36 V.

Bank loss at the high bands was the switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the ties in, band 0 rose to 29.7 kOhm at typical, but bands 8 and 15 stayed at 6.1 and 3.8
kOhm. A W 8 switch measured about 79 Ohm, a unit Q near 32 (the first cut's "60 Ohm, Q above
40" was not right). The switches are now W 20 in five fingers: 35.7, 13.2 and 9.3 kOhm at bands
0, 8 and 15 at typical, so the bank costs the tank at most 4.6 % there. With the MIM at its high
corner, band 15 still falls to 7.0 kOhm at slow, which is left open in the design review. Their off capacitance added
about 35 fF at band 0, and the fixed MIM went from 7 x 7 to 5.8 x 5.8 um to give that back.

A higher swing lowers band 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Removing the pull-up loss raised the band 0 swing from 1.13 to 1.23 V and lowered its frequency
by 56 MHz at typical, although the bank's capacitance fell by 2 fF, because the varactors'
large-signal capacitance follows the swing. The frequency plan has to be measured again after
any change of loss.

Switch diffusion on one side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Every switch had its drain on the LP side, so C(LP) - C(LN) was -15.0 fF at band 0 and the
common-mode step at EN kicked the tank differentially. Half of each bit's switches are turned
round, and with five fingers every switch also has equal drain and source area. The imbalance
is now below 0.01 fF at every band.

Band change settling through the ties
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the ties alone, a bit that turns on pulls its switch nodes down through about 90 kOhm with
a time constant near 45 ns, so in the supply bench, where the band arrives at 4 ns, f was still
falling 0.04 % between 74 and 148 ns. A W 1 pull-down on each switch node, gated like the
switches, brings f within 0.001 % of its final value by 70 ns.

Frequency too low after the pair grew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the wider pair and the 100 fF wire estimates, band 0 ran at 2.78 GHz at typical against a
plan of more than 3.10 GHz. The fixed tank MIM went from two 10 x 10 um plates to two 7 x 7 um
plates, and later to 5.8 x 5.8 um (see above).

Band step too large for the overlap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 5 x 5 um units the step between bands 0 and 1 was 33 MHz against a span of about 42 MHz at
85 MHz/V, so the overlap came to about 21 %. The corner spread of frequency turned out to be
about 1.5 % rather than the 5 % of the plan, so the unit went down to 4.5 x 4.5 um.

Bank switch node named like a port
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first bank schematic named the right-hand switch node of bit 3 "B3", which is also the bit
input, so xschem merged them. It showed in the netlist's device list and was renamed SA/SB
before any run.

DAC
---

Whole-circuit runs too slow with the DAC's decoder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first DAC decoded every tap on its own (472 transistors), and a whole-circuit transient took
12.7 ms of CPU a time point. An 8 x 8 row and column selector with its own decoder brought that
to 251 transistors, which still took three quarters of every run: a 40 ns run at slow cost 84 s
against 19 s with the DAC replaced by a DC source (a measurement only). The map now registers
one-hot row and column selects beside the code, and the DAC keeps only its tap and group
switches and ten inverters for PMOS gates, 92 MOS in all. The same 40 ns run costs 26 to 33 s.

PMOS-only upper switches stalled from code 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the 8 x 8 DAC the upper groups first used low-Vt PMOS alone. Stepping from code 0, the group
bus sagged toward VBIAS, the PMOS lost its Vsg and code 40 reached only 0.43 V after 200 ns at
slow. That DAC then used transmission gates. The present DAC has PMOS switches only in rows 6
and 7 (taps from 0.84 V at slow), each with its n-well on its own group bus and a resistance
near 250 Ohm, and every code settled from code 0 within 46 ns at slow. The low-current string
brought the stall back in another form (see "PMOS rows slow again from code 0" below).

VBIAS recovering slowly after start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At slow the varactor gates' average moves when the swing grows, and the charge returns through
Rbias and the DAC's output resistance. With about 4.5 kOhm of DAC output the first cut crept back
with a time constant near 30 ns, so its frequency runs lasted 130 ns. The string is now
64 units of about 10 Ohm and every switch is sized for about 250 Ohm, so the output resistance is
at most 259 Ohm at slow and VBIAS is within 1 mV of its final value 27 ns after the seed. The
string draws 1.55 to 1.94 mA from VREF, and the 50 Ohm of the bench reference takes 6.5 to 8 %
of full scale (code 63 gives 1.105 V at slow). That current was too much for the reference, and
the string that replaced it holds VBIAS with a reservoir instead (the next entries).

Row 5 leaking into VBIAS at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Row 5's group switch first shared the isolated p-well of its tap switches, tied to the row bus.
Whenever VBIAS sat below row 5 that well forward-biased into the group switch's VBIAS terminal:
at fast, code 0 read 24.6 mV with 141 uA flowing, and codes 7 and 8 went non-monotonic. The group
switch now sits in its own p-well tied to VBIAS.

No single device type for row 5
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Row 5 spans 0.70 to 0.82 V at slow. An NMOS with its well at VSS keeps only 130 mV of overdrive
at tap 47, and a PMOS with its well on the bus has 144 mV at tap 40. NMOS in isolated p-wells
tied to the row bus have no body effect and keep 217 mV.

String too heavy for its reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The 640 Ohm string drew 1.55 to 1.94 mA from VREF, and no bandgap of about 100 uA can give
that. The string is now 64 units of res_high_po W 2.85, L 0.55 (about 205 Ohm at typical) with
four more units above tap 64, which keep the full scale at 0.93 VREF as the 50 Ohm bench source
had it, so the codes of the trim plan keep their voltages. From 1.2 V through 200 Ohm it draws
75.8, 84.5 and 95.8 uA at slow, typical and fast (dac_reference). The price is the output
resistance, now 4.2 kOhm at mid-scale at slow instead of 259 Ohm, and the next three entries
follow from it.

Varactor gates off VBIAS after start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
When the tank starts, its common mode rises by about 80 mV and the blocking capacitors push
charge from the varactor gates into VBIAS. With a 16 kOhm string and no reservoir, VBIAS rose by
about 30 mV and was still 11 mV high 50 ns later, and the gates, 12 ns behind it through Rbias,
sat about 4 mV off VBIAS at the start of the averaging window (42 ns, slow, band 15). A reservoir on VBIAS
takes that charge. With a MIM the gate was 2.66 mV off at 6.2 pF and 1.77 mV at 12.4 pF in the
settle run, but every pF of reservoir also slows a step of the code (next entry). The reservoir
is now an nfet_01v8 of W 1000, L 2 with its gate on VBIAS: 13.8 pF at 0.68 V at slow but about
5 pF below threshold, so a step from code 0 charges a smaller capacitor for most of its way. It
gives 1.77 mV in the settle run with a step from code 0 about 6 % faster than the 12.4 pF MIM.
VBIAS itself is still 11.8 mV above its operating point when the window starts, which the settle
run now prints, so every frequency run on the transistors reads slightly high against the
model's DAC transfer.

The new tail (see "Quiet tail bias") starts the tank a little differently, and the same settle
run then put the gate 2.29 mV off VBIAS with the 13.8 pF reservoir, VBIAS 14.3 mV high. A
reservoir of W 1200 (16.5 pF) gave 2.07 mV, and one of W 1400 (about 19 pF) gives 1.92 mV with
VBIAS 12.2 mV high (``results/review_settle_slow.txt``). The price is the code step: from code 0
the gates now need up to 406 ns at slow and 315 ns at fast (dac_settle), so the enable bench
raises EN 450 ns after the map's code, where they are within 0.35 and 0.10 LSB.

Code steps too slow for the enable bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With 4.2 kOhm and about 20 pF on VBIAS (reservoir and varactor gates), a step from code 0 needs
up to 326 ns at slow and 247 ns at fast to come within half an LSB at the varactor gates
(dac_settle), where the enable bench gave it 60 ns. EN now rises at 350 ns, 340 ns after the
map's code, and the gates are within 0.45 LSB at slow and 0.12 LSB at fast at EN. The enable run
is longer (430 ns against 150 ns), and cost 2.4 times as much as before in a paired run at
typical. A smaller reservoir brings EN back only at the cost of the gate offset above. The supply
bench, which could not wait that long, now holds the map's code on the select lines through its
operating point and checks that the map then drives the same code.

PMOS rows slow again from code 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the 4 kOhm string, rows 6 and 7 settled from code 0 about 60 ns after the NMOS rows at slow
(code 48 in 311 ns against 250 ns with a 6.2 pF MIM). A PMOS tap switch cannot pull its tap
below its own threshold, so while VBIAS is low the string gives it only about 50 uA. An NMOS
helper on the group switch alone did not help, because the tap switches set the limit. Each PMOS
tap and group switch now has a low-Vt NMOS beside it on the true select (10 and 20 um), which
carries the charge until VBIAS is high enough for the PMOS, and the PMOS rows now settle with
the NMOS rows.

Layout
------

Stale cells in the build folder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Magic reads a cell from disk when its ``.mag`` exists, so a second ``make core-gds`` painted the
new drawing over the old one and shorted VDD to LP. The script now empties ``build/mag`` first.

Via on a MIM contact
~~~~~~~~~~~~~~~~~~~~
via4 cannot sit on the MIM's own contact layer, and in the flattened cell the two broke metal 4
and gave metal 5 width errors. Each MIM top plate now leaves through a metal 4 tab clear of the
capacitor, with the via4 there.

Lone device cells and latch-up rules
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Magic's full DRC also checks each generator cell on its own, and those have no taps. The delivered
cell is flat, so the check covers the real block with its rings.

Gate contacts on alternate sides
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
For multi-finger devices under 0.26 um the generator puts gate contacts alternately top and
bottom, and a lone pad failed the metal 1 minimum area. Gate straps are drawn in each device cell,
with a side bar joining top and bottom.

MIM spacing
~~~~~~~~~~~
via2 must stay 0.1 um from the MIM layer, and unrelated metal 3 1.34 um from it. Each bank unit
therefore has a metal 3 tab beside it for its via2 to the metal 2 columns, and the unit pitch
became 10 x 6.4 um.

Precharge MIM short
~~~~~~~~~~~~~~~~~~~
The precharge MIM's bottom-plate strip is also on metal 4, and the CHARGE bar crossed it,
shorting CHARGE to VSS. The MIM is mirrored so that the strip faces away.

Tank wiring four times the estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Sign-off's extraction puts about 340 fF on each of LP and LN (90 fF to the varactor gates, 80 fF
to VDD, 45 fF to TAIL and 39 fF between them) against the schematic's 100 fF. A scratch run of
the settle deck on that extraction put band 0 at 0.8 V at fast at 2.808 GHz, under the 2.92 GHz
range limit, against 3.035 GHz on the schematic. The fixed 5.8 um MIM pair across the tank has
been removed from the bank's schematic and from the drawing, which gives back most of it. On the
extracted core the trimmed bands 0 and 15 then reached 2.715 to 2.982 GHz at fast and 2.728 to
3.092 GHz at slow (``make trim``), and with the resized bank they reach 2.713 to 2.971 GHz and
2.726 to 3.076 GHz (``results/trim_*``).

Unmerged extraction four times slower
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Sign-off's extraction lists every finger and unit as its own transistor (543 devices now), and a
frequency run on it cost about four times a schematic run. ``make pex`` now writes the project's
own extraction, in which Magic merges parallel devices into one instance with ``m`` (116
devices, all of Magic's capacitance). Sign-off takes it as the core's extracted netlist after
matching it against the schematic. A frequency run costs 30 to 39 s at each corner in the CI
runs, and 46 to 55 s at slow while other runs shared the machine. Note that the kit's mismatch
scales with the model's mult parameter, not with the instance's m, so the merged switches of one
bank bit share a single draw sized for one finger, which overstates their spread (twelve draws of
a W 6, L 0.8 device at 0.6 V gate gave a drain-current spread of 7.9 % with m=10 and 2.4 % with
mult=10). Each of the two varactors likewise keeps one draw, sized for one of its ten fingers,
and every MIM unit keeps its own.

Probed nets without names in the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A flat extraction names inner nets by their position, so the benches could not probe the
varactor gate, and the noise bench could not split its breakdown by device name. The drawing
now labels GP, GN, TAIL and SAD in the top cell (labels only, not ports). The frequency runs
probe ``xcore.gp`` on the extraction, and the noise bench groups the extracted devices into the
pair, tail, bank and varactors by the nets that they reach (``tcl/netgroups.tcl``).

Supply fault with no place in the drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first supply-current fault typed the core tail's base multiplier as 200 for 20 in the
schematic. Once the rows simulate the extracted core, a schematic-only slip there changes
nothing that is simulated, and drawing ten times the mirror units is no slip that a layout
makes. The fault is now the output buffer's tail multiplier typed as 10 for 1, in a block that
stays schematic. On a patched copy the supply bench read 9.63 mA at typical (scratch
``signoff sim ... supply``), over the 9 mA limit.

The quiet tail adds about 1.2 mA of bias current (the 1 mA reference and the cascode's bias), so
the running macro draws 6.08 mA at typical, and the resized buffer's tail is degenerated and
capped by its loads: typed as 480 for 48 it drew 4.95 mA alone (buffer_check), and with its gate
on VDD the supply bench read 8.87 mA (scratch runs), under the limit. The fault is now the buffer's enable
switch with its source label typed as VSS, which ties the pair's sources to ground past the
tail. The supply bench read 10.51 mA at typical on a patched copy (scratch run).

Model
-----

Varactor table from a held core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first model took its varactor table from the core with EN low, driven differentially at one
amplitude. That table turned back up below a Vgs of 0, so the model's frequency fell above Vtune
0.55 V while the transistors' stayed flat, and on the extraction its spans came out 10 to 25 MHz
against 26 to 31 MHz (slow, default word). The worst error at slow was 0.42 % on the extraction
(0.77 % on the schematic). The core alone now oscillates at bands 3 and 12 at Vtune 0.3, 0.55
and 0.8 V. These reference runs give the tank amplitude and the running pair's share of the
capacitance, and the varactor table is taken at the least and greatest reference amplitude and
read at the amplitude that the model predicts for each point. The worst error came to 0.16 to
0.22 % at the three corners, always at band 7 (``make model-check``, ``signoff sim ... model``),
and is 0.15 to 0.20 % on the resized bank (CI run on commit 277ce61).

Pure-sine drive of the running core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Driving the oscillating core with a pure sine read 2 % more capacitance than the core holds
while it oscillates (1009.8 against 990.2 fF), because the real waveform carries a 6 % third
harmonic. An amplitude solved from the drive's conductance balance came out 1.351 V where the
oscillation reached 1.403 V. The running pair's share is therefore taken from oscillations of
the core alone, never from a drive.

Common mode of the drive sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The drives first held the common mode in the EN-high run and let it float in the EN-low runs,
the reverse of what was meant. The EN-high run drew 13.8 mA and the pair's share came out 40 fF
wrong. Every EN-low drive now holds the common mode at half the supply.

Drives that start at a peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~
A drive starting at a cosine peak steps the varactor gates by half the swing, which took over
20 ns to decay. The drives now start as a sine from zero, which leaves the gates at their mean,
so 14 ns runs are enough.

Reference runs fed from ideal sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model's block runs first held VBIAS and VTUNE with ideal sources, drove the logic inputs
directly and left NBIAS unloaded, unlike the whole circuit and the core's own start-up bench.
They now feed VBIAS through 250 Ohm (the DAC's output resistance), VTUNE through the loop
filter and the logic through 1 kOhm, and load NBIAS with the buffer's 1 pF tail gate. The worst
model error moved from 0.19 to 0.22 % at slow (band 7), and the least overlap at slow from
19.39 to 19.50 % (``signoff sim ... model`` and ``... model_mc --samples 3`` at each corner).

Unknown map outputs in Icarus
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Before reset the map's outputs are unknown, and indexing a real array with them returns 0, which
tripped the model's table-range check. The model waits until the map's outputs are known.

Uneven bank steps in the drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The model's block runs on the first extracted core showed the bank's bits out of proportion at
slow: bits 0 and 1 together added 57.2 fF against 65.3 fF apart, bit 2 added 83.2 fF and bit 3
147.1 fF against about 166 fF for eight units. The step from band 3 to 4 was therefore 26 fF
against 13.3 fF from band 2 to 3, and the transistors agreed (with the default word at slow, a
gap of 26 % of a span between bands 3 and 4). At the word that the model's mismatch bench trims,
the least overlap of all pairs was 32.8 to 33.4 % at typical and 42.5 to 46.2 % at fast, but
20.17, 19.50 and 23.83 % in the three samples at slow, each at bands 3 and 4 (CI run on the
first drawing). That was the first recorded attempt at the row, and it blamed each bit's
bottom-plate bus.

The cause was coupling between the switch nodes of different bits. In the first drawing their
tracks ran side by side, 0.4 um apart, for 70 to 100 um through each of the three channels of
the bank rows, and their trunks and buses did the same at 0.8 and 0.5 um. The extraction put
24 to 43 fF between the nodes of adjacent bits (41 fF from bit 2 to bit 3 on the LP side, 32 fF
from bit 0 to bit 1). A bit that is on holds its node at AC ground, so the coupling then loads
its neighbour's off units, and the bits no longer add. A fit of the 16 per-code capacitances to
one term a bit and one a pair of bits (0.3 fF rms) gave pair terms of 7.3 fF for bits 0 and 1,
9.7 fF for bits 1 and 2 and 15.7 fF for bits 2 and 3.

The second attempt keeps the bits apart and then sizes them. Two empty tracks between bits in
each channel, an empty trunk column between bits and a 1.8 um bus pitch bring the coupling
between adjacent bits down to 14 to 29 fF and their pair terms to 3.4, 4.8 and 9.9 fF. Spacing
them further gained little, since what is left is spread over many shorter runs. On its own this
raised the slow figure to 22.6 and 26.9 % (two samples, scratch run). The rest of the
unevenness was in the single-bit terms: with its own wiring, bit 0 added 16.3 fF against 17.6 fF
a unit for bit 3. From the fit, the MIMs of bits 0, 1 and 2 are now 4.8, 4.55 and 4.45 um
square (bit 3 and the dummy stay at 4.5 um), which makes the largest of the 15 steps smallest.
At slow the steps are then 12.8 to 20.4 fF. In the CI run on commit 277ce61 the model's least
overlap over three samples is 48.60 to 51.95 % at typical, 41.75 to 42.38 % at slow and 56.42
to 59.02 % at fast, so the row is met, and the transistors' overlap of bands 7 and 8 after trim
is 53.4, 44.4 and 61.3 %. The spacing grew the core from 182 x 417 um to 199 x 464 um. With the
dummy unit wired into bit 3, the planted fault, all nine samples fall to -32.55 to 13.65 %.

Map
---

Full-adder cells too slow at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The flow's default adder mapping built the map's multiply-add from the kit's full-adder cells,
which take about 1 ns each at ss, 100 C and 1.60 V. After repair the path was still 2.2 ns short
of the 10 ns clock at the end of the flow. With ``ADDER_MAP_FILE`` left empty, abc builds the
adders from plain gates and the worst slack is +0.379 ns (setup, slow), at the cost of 1860 to
2850 um2 of synthesised area (``results/map_flow.txt``).

Die too small for the gate adders
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the gate adders and the flow's port buffers and repairs, a 70 um die reached 106 %
utilisation at global placement (GPL-0301). The die is now 90 um square, and the map fills 64 %
of its core after repair.

Flow over its CPU aim
~~~~~~~~~~~~~~~~~~~~~
The flow takes about 430 CPU-s, against an aim of 300. Pin access costs about 0.1 CPU-s a pin and
runs twice, in global and in detailed routing, which is over half of it. Skipping the second pin
access saved about 95 CPU-s in a trial of the detailed router alone, but the flow's own router
cannot fully reuse the first one's data, so the stock setting stays.

Benches and measurement
-----------------------

Frequency read while the gate bias was still moving
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Early scratch runs started from ``uic`` with the varactor gates at 0 V, and measured 60 periods
from 19 ns. The gate bias was still settling with a 10 ns time constant, and band 15 read 75
MHz/V instead of about 140 MHz/V. Every frequency run now starts from its DC operating point with
the bias in place, prints the gate's offset from VBIAS at the start of the window, and the
extractor refuses a run whose half windows disagree.

Tank started before the seed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the precharged tail, the core starts within about 1 ns of EN. A seed placed 15 ns after EN
came too late: the tank had grown from the small asymmetry at the EN edge and reached 300 mV at
the buffer 7.6 ns after EN, so the seed moved nothing. The enable bench now applies the seed 2 ns
after EN, once the tail current is up, and the run without a seed starts 2.2 ns later than the
one with 50 uV.

Noise bench saved nothing
~~~~~~~~~~~~~~~~~~~~~~~~~
The first CI run stopped the noise bench with "no data saved for Noise analysis": the transient
before it saves only a few vectors, and that restriction carried over to .noise. The noise
command now asks for ``save all`` before its two .noise analyses. ngspice names the second
.noise plot noise2, not noise3, with one summary point a plot, and the gate's print is taken
from noise2.

Impulses that stopped the transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first impulse runs of the phase-noise bench used a PWL current triangle 10 ps either side of
each impulse. Where a corner of the PWL fell between the 4 ps steps (39.99 ns, 40.106 ns), ngspice
stopped with "timestep too small" at that corner, in the unperturbed run with zero amplitude as
well, while corners on the step grid ran. The impulses are now Gaussian pulses (sigma 5 ps) in one
behavioural current source, which sets no breakpoints, so the unperturbed run needs no source at
all and keeps the same steps up to the first impulse. Crossings are placed by a cubic through four
samples, because in the first runs a straight line between two left a ripple of about 0.1 mrad in
the phase difference that beat with the step. At 8 ps the phase steps agree with 1 ps runs within
0.32 % of the largest (``make phase-noise PHASE_NOISE_BENCH=isf_step`` at typical), and in a
scratch run of the same check at 16 ps they were 12.6 % off the 8 ps ones.

Tail legs lost under the cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The phase-noise bench found the tail legs as the regular nfet_01v8 devices with a diffusion on
TAIL. Once the tail gained its cascode, TAIL became the cascode's drain and no regular device
touches it, so on the extracted core the bench stopped with "no device of the tail point"
before any run. The noise bench had its own list of legs (on TD in the extraction, by instance
name on the schematic), which would have gone stale the same way at the next change. Both
benches now take the pair devices and the legs from one search that finds the legs on TD, and
the test suite checks it on a small cascoded core in both netlist forms.

Latch load outside the model's range at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At ff and 85 C the latch load's input devices (nfet_01v8, W 6 in two 3 um fingers, L 0.15) fall
in a model bin whose mobility goes negative, and ngspice stops at the parameter check. The input
devices are now one 6 um finger, and every geometry of the six cells and the latch was checked
in an operating point at slow and at fast.

Trim word quantised coarser than its tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At band 0 one DAC code moves the centre KVCO by about 7 % near 100 MHz/V (97.2 MHz/V at code 34
and 104.3 at 35, typical), so no word puts band 0 within 2 % of the target. The trim search
stops when its fit comes back to a word it has measured, keeps the nearest word, and says so.
The map rounds slope x band / 8, so one slope step moves band 15's code by two, and some pairs
of end-band codes cannot be reached. The search can then return to a measured word that is
farther from the target than a neighbour (the model's trim stopped at 37/4, 5.1 % off, where
37/3 was nearer). The transistor trim shares the search and can stop the same way.

Trim search from the top of the word range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Centre KVCO rises with the DAC code from the depletion branch up to a peak and falls beyond it.
On the extracted core at slow, band 0 reads 131.2 MHz/V at code 50 and 136.3 at code 56
(``results/trim_from_56_m8_ss_-20C_1.71V.txt``). The first search knew only the depletion
branch, so every band stepped up the code range until it had two positive points. Started from
56/-8 at slow, a legal word by the rule of the time, band 0 went up to code 62 (136.0 MHz/V) and
63 (135.5), the secant over the flat top clamped at 63, and the search stopped at 63/-9 with a
kvco_max of 136.3 MHz/V against 120 and a trimmed ratio of 1.405 against 1.3 (design review,
DR18).

Each band's first step now follows the sign of its error, down when KVCO is over the target and
up when under it. A point is past the peak once a lower code of the same band has read a higher
KVCO. Such a point bounds the band from above and never enters a secant, just as a depletion
point bounds it from below. Two points on the same side of the target may extrapolate at most
twice the probe (12 codes), because the secant through codes 50 and 56 at slow points to code
13, on the depletion branch. With a depletion point or a point past the peak as the near bound,
the search halves the gap instead. When a band runs out of codes, the search says why (two
adjacent codes on either side of the target, under the target at code 63, or a peak under the
target). From 56/-8 at slow it went through 50/-2, 38/5 and 40/4 to 39/4, the word that the
default start gave, in four rounds and 40 frequency runs. On the circuit with the quiet tail (see
"Quiet tail bias") the same start goes through 50/-2 and 38/4 to 40/3, 2.6 % from the target at
band 0, with kvco_max 102.6 MHz/V and a trimmed ratio of 1.032 (same record). Replayed on the
recorded points of each corner in the test suite, the default start takes the same words as
before. The legal word range in the README now also stops at code 56. (Since then the first step
from one point is sized by the band's gain, which saves CI a word a corner; see "CI over its CPU
budget". From 56/-8 that step is the probe either way.)

Quiet tail bias
~~~~~~~~~~~~~~~
The first tail took its gates straight from the reference diode, one L 0.5 unit at 100 uA, so the
diode's 1/f noise reached the 25 tail units unfiltered. With the tail's pushing near 110 kHz/uA
it set the close-in phase noise at -88.4 dBc/Hz at 1 MHz by the impulse sensitivity function
(design review, DR20; ``results/phase_noise_unfiltered_tail_tt_27C_1.8V.txt``), against -102.9
for the legs' own 1/f and -111.6 for their white noise. The ISF bench takes gamma from the kit's
own .noise, 1.93 for the tail legs, so their white noise counts almost four times what gamma 2/3
gives, and no bias filter alone could meet the -110 dBc/Hz budget.

The first redesign filtered the gates through 340 kOhm onto the gates alone (about 14 pF at W 48,
L 2) and put a cascode on the legs so that TAIL's rise at start-up would not kick the filtered
node. Two things failed. A .noise of the tail alone put the filter resistor's own noise at about
75 pA/rtHz in the tail current, because with C that small it needs some 20 MOhm. And at slow the
legs sat at the edge of saturation before the tank started (TAIL 0.26 V, TD 0.21 V, Vdsat near
0.17 V), so the gate charge that they released once TD rose to 0.26 V lifted NBIAS by 2.4 mV,
which the filter holds for microseconds: about 2 % more tail current through the averaging
window of every frequency run at slow.

The fix has four parts. The units are W 96 (Vdsat near 0.13 V) with 60 mV of degeneration, which
takes their noise current down by about a third and still leaves them saturated under the
cascode at slow (in a scratch .noise of the tail cell alone at typical, 28 pA/rtHz at 60 mV against
32 at 40 mV). A
1 mA copy of the reference (NREF, ten units behind about 120 Ohm) feeds the filter, now 1.27 MOhm
onto the gates and 30 pF of MOS capacitance, and a bypass shorts the filter while EN is low and
for about 130 to 150 ns after it rises, so every kick at start-up drains into NREF within a few ns. The
frequency runs start with the bypass's delay capacitor empty, as just after EN, so the bias they
see is the one that the filter holds once it opens. The buffer, whose tail had shared NBIAS, now
sits on IREF with an L 0.5 tail and its own 30 Ohm of degeneration. On the filtered node its
start-up moved NBIAS too, and with an L 2 tail (22 pF on IREF, which only the 100 uA reference
recharges) NBIAS still sat 1.5 mV high through the averaging window at slow. With the L 0.5
tail it sat 0.2 mV high, and the two halves of the window agreed within 0.015 %.

Two kit limits showed on the way. Neither nfet_01v8 nor its low-Vt variant has a model bin for
fingers of W/nf 5 um with nf 80, or 16 um with nf 80 (ngspice: "could not find a valid
modelname"), so wide devices are written as units with mult. The low-Vt nfet at L 8 and 7 um
fingers fails BSIM4's check (Pclm negative), so the filters' MOS capacitors are regular nfet_01v8
at L 8.

Default word moved with the quiet tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The quiet tail runs the tank at a slightly smaller swing (1.115 V at typical, band 8, against
1.149 V before), and at the codes of the old default word (33/3) the bands span less: in the CI
run of commit 1f6ef24 bands 7 and 8 (code 36 both) spanned 32 to 33 MHz at typical, their step
was 26 MHz, and the mismatch run of the default word gave an overlap of 17.9 to 19.0 % against
at least 20 (five samples). The untrimmed centre KVCO there was 66 to 80 MHz/V at typical, 56 to
68 at slow and 73 to 87 at fast, and KVCO rises by about 6.5 MHz/V a code. The default word is
now 36/3 (codes 36 to 42), three codes higher, which the same figures put near 85 to 95 MHz/V at
typical and at most about 105 MHz/V at fast, under the 120 of the KVCO row, and bands 7 and 8 at
code 39.

CI over its CPU budget
~~~~~~~~~~~~~~~~~~~~~~
With the quiet tail and the new DAC, the CI run of commit 1c422c8 took 265.9 CPU-minutes against
the budget of 200, and a frequency run of its trim averaged 60.8 CPU-s at slow (longest 69 s)
against 60. Each frequency run had become about a quarter dearer: the tail added its filters and
bypass, and the DAC added 111 transistors that stay static through a run but are evaluated at
every time point. In one frequency run at slow (``rusage all``, alone on the machine), 63 % of
the analysis went to evaluating the devices and 19 % to factoring the matrix, each of its 14,016
time points took three Newton iterations, and reading the netlist and expanding the kit's
subcircuits took about 5 s more.

Every deck now asks for KLU, ngspice's other sparse solver (``.options klu``). On band 8 at slow
it gave the same frequency to seven digits (2.876467 GHz; the gate's offset and the supply
current agreed to ten) in 45.5 CPU-s against 57.6 with two runs on the machine. The model's
driven varactor runs took 3.1 s against 6.6, an AC run of the bank agreed within a part in 10^9
in C and a part in 10^6 in G, and the enable bench at slow gave the same start-up time and a
swing 0.02 mV apart. ngspice refuses a noise analysis under KLU ("Noise simulation is not (yet)
supported with 'option KLU'"), which stopped the first rerun of ``make phase-noise``, so decks
that run one keep the default solver. The trim's first step also took six codes from the default
word at every corner and needed a second word to come back: each end band's first step is now
its error over its gain near the target (5.4 MHz/V a code for band 0 and 3.75 for band 15, from
the runs of that CI run), which reaches the kept word in one step at all three corners, four
frequency runs fewer a corner. Device bypass (``.options bypass=1``) was tried and dropped: it
moved f by 2.6 MHz (0.09 %) for 5 % less time.

The CI run of commit 97a33b5, with both, still took 229.1 CPU-minutes (55.6 minutes of wall
time), and its trim runs at slow averaged 58.3 s. One core-alone oscillation run then took 17.2
CPU-s alone, 16.8 on average with four copies at once, 20.2 with six and 21.9 with eight, which
was read as a cost of running many at once, so each frequency command started a quarter of the
cores as workers instead of half. The CI run of commit 62ee121 took 184.7 CPU-minutes, with trim
runs averaging 41.0 s at slow (longest 55 s), and 64.3 minutes of wall time. The CI run of commit
f39901f, with the same benches and the same figures, took 217.3 CPU-minutes and 75.3 minutes, and
its trim runs averaged 49.7 s at slow with a longest of 63 s.

That reading was wrong: the machine's own speed moves, and the test had caught it moving. Repeated
with copies of one frequency deck of the settle run (slow, band 15, Vtune 0.45 V) and of one
core-alone oscillation deck of model_mc (slow, band 3, Vtune 0.3 V), one after another on the
eight cores, the frequency run took 25.3 and 26.3 CPU-s alone and 25.7 on average with eight at
once, and the oscillation run 11.9 and 10.7 alone, 11.5 with four and 11.7 with eight. The same
frequency deck alone took 20.4 CPU-s ten minutes before those runs, and model_mc took 78 to 81
CPU-s a sample at slow where the CI run of 62ee121 gave about 153. Running many at once costs no
CPU time here, so each frequency command again starts half of the cores, which cuts the wall time
alone; what a CI run costs in CPU-minutes follows the machine's speed on the day, by up to a factor
of two between runs of the same benches. The CI run of commit e71e0be, with the same benches and
figures and half of the cores as workers, took 101.0 CPU-minutes and 24.0 minutes of wall time,
and its trim runs averaged 24.4 s at slow with a longest of 31 s.

The largest costs are the trim (72 frequency runs), the model bench's 27 transistor runs and
block runs, and model_mc, which the dummy-capacitor fault runs a second time. Within a frequency
run the DAC is the largest single part: with its 111 transistors swapped for a source at code
42's ideal level (0.787 V) through 4.2 kOhm and a 19 pF capacitor in place of the reservoir (a
timing trial on the deck above, not a bench), the run took
13.5 CPU-s against 22.2, so the DAC's static transistors cost about 40 % of every frequency run.
They stay in the runs, because the rows read the DAC's own level for each code; a DAC with fewer
devices is the way to make the runs cheaper.
