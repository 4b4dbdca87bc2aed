Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the
plan (DR1 to DR8). The first cut was reviewed once it was built, with short simulations of its
own (DR9 to DR14), and the drawn core once every row was met on it (DR15 to DR20). The table
keeps every case that held, what was done about it, and the test or run that covers it. DR15,
DR17 and DR19 are still open. Figures of the frequency, start-up, supply and noise benches are from the
extracted core with the DAC and buffer schematics; those of the core_op, dac_settle, bank_rp and
bank_swing runs are from the leaf schematics. The run that made each one is named, and its
output is kept under ``results/``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Case
     - Severity
     - Failing case
     - Fix, or why there is none
     - Test or run, and what it showed
   * - DR1
     - serious
     - With a default trim word set for 105 MHz/V at typical, the fast corner at 85 C pushes
       the untrimmed centre KVCO of bands 0 and 5 past 120 MHz/V.
     - The default word (in ``tb/trim_default.spice``) was chosen for about 85 MHz/V at typical
       on the schematic, apart from the 100 MHz/V trim target: offset 33 and slope 3, and since the
       quiet tail (DR20) 36 and 3.
     - Rows kvco_min and kvco_max judge the untrimmed KVCO at every corner in the trim bench.
       The trim bench in CI gives an untrimmed centre KVCO of bands 0, 5, 10 and 15 of 87.5 to
       94.0 MHz/V at typical, 78.5 to 83.5 at slow and 91.5 to 99.7 at fast on the extracted core
       (``results/trim_*``). ``make tune`` with the default word is recorded at
       all three corners (``results/tune_*``).
   * - DR2
     - serious
     - A frequency run that raises EN after a quiet hold drags the varactor gates through the
       tank's common-mode step, and a window 30 ns after EN reads 10 to 55 MHz off.
     - Frequency runs start oscillating from their DC operating point with EN high, last 56 ns,
       and average from 42 ns (at least 32 periods). The extractor refuses a run whose half
       windows differ by more than 0.05 % or whose amplitude moved by more than 2 % across the
       window.
     - The settle run (``make review-runs``) at slow, band 15, Vtune 0.45 V: the gate sat 1.82 mV
       above VBIAS at the window start and the halves were 0.004 % apart
       (``results/review_settle_slow.txt``). The tcltest suite has a chirped sine that must fail.
   * - DR3
     - serious
     - One ngspice time step for the whole transient makes a quiet hold as costly as
       oscillation, and 117 runs of 340 ns would take over four hours on two cores.
     - No quiet holds in frequency runs. Band and DAC selects are static inputs at the DC
       operating point, taken from the map RTL in Icarus. The enable and supply benches run the
       map in d_cosim.
     - The settle run prints its CPU time: 28 s for a 56 ns run at slow on the extracted core,
       with other runs sharing the machine. The README's run-time
       table gives every bench and the whole CI run (see DR10).
   * - DR4
     - serious
     - The coil's series loss pulls resonance 0.7 to 1.0 % below 1/(2 pi sqrt(LC)), beyond the
       model's 0.5 % limit.
     - The coil netlist is fixed (3 nH with 6.76 Ohm in series, ``tb/coil.spice``). The model and
       every hand figure must use the lossy-tank form.
     - The model (``model/alykvco_vco.sv``) solves the lossy-tank form, and
       ``tests/model_tank.test`` checks its tank against a hand-solved series RLC tightly enough
       to catch a dropped Rs^2/L^2 term. The model bench put the model within 0.18, 0.20 and
       0.15 % of the transistors at typical, slow and fast (bands 0, 7, 15 at 0.3, 0.55 and
       0.8 V, extracted core, CI run on commit 277ce61).
   * - DR5
     - serious
     - A doubled tail leg takes the supply to about 7 mA, under 9 mA, so the planted fault would
       pass its row.
     - The planted fault is a mirror multiplier typed ten times too large. Once the core was
       drawn and its extraction simulated, a slip in the core's schematic alone changed nothing
       simulated, so the fault is in the output buffer, a block that stays schematic: first its
       tail multiplier, 10 for 1, and since the quiet tail (DR20) its enable switch with its
       source on VSS (``tests/faults/buffer_switch_source.patch``).
     - ``signoff run`` plants it in a copy and the supply row (idd) must fail. A scratch supply
       run at typical on a patched copy read 10.51 mA against the 9 mA limit.
   * - DR6
     - serious
     - At slow, codes 44 to 56 have neither an NMOS nor a PMOS pass gate on in a plain CMOS tree,
       and six subthreshold switches in series take microseconds.
     - Every tap reaches VBIAS through two switches: low-Vt NMOS for rows 0 to 4, low-Vt NMOS in
       isolated p-wells on their row bus for row 5, and low-Vt PMOS with their n-well on their row
       bus for rows 6 and 7. The least overdrive at slow is 217 mV (row 5, code 47).
     - ``make review-runs`` runs the dac_settle bench at slow: every code stepped from code 0 into
       the varactor cell stays within 9.4 mV of its final value after at most 46.1 ns (code 57),
       inside the enable bench's 60 ns between the code and EN
       (``results/review_dac_settle_slow.txt``). At fast the worst is 30.6 ns.
   * - DR7
     - serious
     - At slow, regular-Vt pair devices leave 30 to 80 mV for both overdrives and the tail, and the
       tail falls into triode.
     - Low-Vt pair (PMOS W 240, NMOS W 120 with its body on its source) and mirror units of W 24
       L 0.5. The reference unit works at the tail's own Vds through a replica of the pair.
     - The core_op run at slow (``make review-runs``): V(TAIL) is 87.5 to 181.2 mV above Vdsat for
       ATRIM 3 to 0, and the tail current is +1.31, +0.17, -1.04 and -2.38 % from its set value
       for ATRIM 0 to 3 (``results/review_core_op_slow.txt``). The same bench gave +1.70 to
       +0.02 % at typical and +2.95 to +1.54 % at fast.
   * - DR8
     - moderate
     - A symmetric noiseless core starts from rounding error, so the time to 300 mV measures the
       solver.
     - Every run is seeded with a 20 ps pulse of current between LP and LN carrying 50 uV on
       1 pF, which each bench prints. In the enable bench the seed comes 2 ns after EN, once the
       tail current is up (DR11). A trace that never reaches 300 mV voids the enable run, and the
       extractor fails a trace with too few crossings.
     - The enable bench at slow with no seed, 50 uV and 500 uV on the extracted core (``make
       review-runs``, ``results/review_enable_seed_slow.txt``): the tank passed 5 mV 4.16, 4.11
       and 3.39 ns after EN and the buffer reached 300 mV after 5.60, 5.56 and 5.17 ns. Ten times
       the seed moved the tank's 5 mV point by 0.72 ns, which is tau ln 10 for the 0.31 ns growth
       constant that the 50 uV run's envelope shows between 5 and 50 mV. On the schematic the run
       without a seed started 2.9 ns later than the one with 50 uV. On the extraction it starts
       only 0.05 ns later, so the drawn core's own asymmetry kicks the tank by about as much as
       the 50 uV seed when EN rises. The first cut's
       text expected tau ln 10 of 2 to 3 ns and named the latch load as the source of an early
       start. Neither held: the growth constant was 0.41 ns in the review's run, and the early
       start came from the bank switches' diffusion imbalance (DR11).
   * - DR9
     - serious
     - The bank's off units at band 0, typical: pull-ups fully on took the tank from 433 to about
       323 Ohm (21 % of its Q), forward-biased their drain junctions, and put 2.26 V on the off
       switch's gate oxide.
     - Each bit holds its switch nodes through 60 kOhm res_high_po ties from a divider on the
       inverted bit (VDD/2 off, VSS on), with a W 1 pull-down on each node. The switches are W 20
       in five fingers.
     - ``make review-runs``: the bank's differential parallel resistance at 2.87 GHz is 35.3, 13.1
       and 9.2 kOhm at bands 0, 8 and 15 at typical, so it costs the tank at most 4.7 %
       (``results/review_bank_rp_tt.txt``). In a running core at fast, band 0, the off nodes
       stay between 0.45 and 1.38 V (``results/review_bank_swing_fast.txt``). Open at band 15
       with the MIM high: 6.9 kOhm at slow (6.3 % of the tank) and down to 5.5 kOhm (7.9 %) at the
       crossed corner ss, 85 C, 1.71 V (``results/review_bank_rp_slow.txt``,
       ``results/crossings.md``). There every unit is in and the loss goes as 1/(w^2 C^2 Rs), so
       the switches' series resistance would have to fall by about 40 %, which costs off
       capacitance at band 0. No row of the specification misses there.
   * - DR10
     - serious
     - CI took 539 CPU-minutes. The DAC's 251 static transistors took three quarters of each run,
       and 100 of each 130 ns run waited for VBIAS and NBIAS.
     - The map decodes the DAC's rows and columns, so the DAC has 92 MOS. The DAC's output
       resistance is at most 259 Ohm at slow, the tail gates reach the reference through a
       150 Ohm switch, and frequency runs last 56 ns with a 4 ps step.
     - A 40 ns run at slow costs 26 to 33 s against 84 s. VBIAS is within 1 mV of its final value
       27 ns after the seed, NBIAS within 0.1 mV 30 ns after it. The settle run at slow gave f at
       4 ps and at 2 ps within 0.030 % (band 15, 0.45 V) and 0.035 % (band 0, 0.8 V) on the
       extracted core. The whole CI run is timed in the README.
   * - DR11
     - moderate
     - Start-up from a seed: the seed arrived at the EN edge and rang down before the tail was up,
       and the bank switches' diffusion imbalance kicked the tank at EN.
     - Half of each bit's switches are turned round and every switch has five fingers, so C(LP)
       and C(LN) agree within 0.03 fF at bands 0, 8 and 15 at every corner (bank_rp runs of
       ``make review-runs``) on the bank's schematic. The drawn core does not hold it (DR17).
       The enable bench seeds 2 ns after EN.
     - The enable bench at slow with no seed, 50 and 500 uV, as under DR8.
   * - DR12
     - moderate
     - The phase-noise estimate's noise factor is a small-signal figure at the DC balance point,
       and it leaves out the tail's noise at 2f0.
     - The noise bench prints its .noise factor by device group and says that it is small-signal
       at the DC balance point, and adds (4/9) gamma gm R for the tail at 2f0, with gamma 2/3 and
       the tail legs' gm from the operating point. The result is still printed as an estimate.
       Balancing gmn and gmp is left as it is.
     - ``signoff sim signoff/alykvco.toml noise --corner tt`` (``results/noise_tt.txt``, extracted
       core, its devices grouped by their nets): noise factor 10.1 (NMOS pair 7.38, PMOS pair
       1.60, coil 1, bank 0.02, bias resistors 0.06, the rest under 0.02), tail at 2f0 4.38 (gm
       34.1 mS, Rp 433 Ohm), Leeson estimate -116.0 dBc/Hz at 1 MHz. tcltests check the
       breakdown, the MOS totals and the tail term with known answers (``tests/leeson.test``).
   * - DR13
     - serious
     - The drawn core needs two isolated p-wells in two deep n-well tubs whose capacitance lands
       on TAIL and VTUNE.
     - ``layout/core.tcl`` draws both tubs, each an isolated p-well with its p-tap ring on the
       body net (TAIL, VTUNE) inside a deep n-well with its n-well ring on VDD. The planted layout
       fault erases the varactor tub's body tie.
     - ``signoff run signoff/alykvco_core.toml``: DRC clean (KLayout and Magic), LVS match of
       128 devices and 15 ports, capacitance-only extraction, and core start-up on the extraction
       at every corner (``results/core_signoff.txt``). The main configuration simulates the
       extracted core: ``make trim`` at three corners and the enable bench at slow, typical and
       fast (``results/trim_*``, ``results/enable_*``).
   * - DR14
     - serious
     - The trim from a word far from the default fitted its secant on the varactor's depletion
       branch, where KVCO is negative, and then stopped with a traceback.
     - The trim search refuses a point whose KVCO is not positive and steps that band up the
       code range, takes the secant through the codes that bracket the target, repeats until
       both end bands are within 2 % or the fit returns to a measured word, at most six rounds,
       and keeps the nearest word. A ratio that cannot be formed is printed with the band that
       caused it.
     - tcltests drive the search on synthetic KVCO curves that turn over, started below the
       turnover (``tests/trimfit.test``). The trim bench ran at all three corners. On the extracted
       core the turnover runs of ``make review-runs`` put band 15's turnover between codes 28
       and 32 at slow and between 20 and 24 at fast, so the README gives the legal word range as
       every band's code at 32 or more (``results/review_turnover_*.txt``).
   * - DR15
     - serious
     - The drawn tank's wiring resistance, typical, EN low: the core's differential parallel
       resistance at 2.87 GHz falls from 6.38, 4.95 and 4.31 kOhm at bands 0, 8 and 15 with the
       wiring shorted to 1.09 kOhm, 532 Ohm and 447 Ohm with it as drawn, because the switch
       nodes run to metal 4 trunks and back on thin metal 2 with single vias, and the pair's gate
       fingers are contacted at one end. Sign-off extracts capacitance only, so no row sees it.
     - Open. The tank's paths are to be redrawn with each switch beside its MIM column, wide
       straps, via arrays and short or doubly contacted fingers, for at least 3 kOhm at each of
       those bands with the wiring as drawn.
     - Not yet covered. An RC review run of the core is to print Rp and C at bands 0, 8 and 15
       with the wiring as drawn and shorted.
   * - DR16
     - serious
     - The DAC's string of about 700 Ohm drew 1.55 to 1.94 mA from the 1.2 V reference, which no
       bandgap of about 100 uA can supply, and the benches fed VREF through 50 Ohm.
     - The string is 64 units of res_high_po W 2.85, L 0.55 (about 205 Ohm) with four more above
       tap 64, so the full scale stays at 0.93 VREF. Every bench feeds VREF through 200 Ohm. An
       nfet_01v8 of W 1400, L 2 on VBIAS (about 19 pF) is the reservoir that takes the charge
       which the tank's start-up pushes out of the varactor gates. The PMOS rows have low-Vt NMOS helpers so that
       they settle from code 0 with the NMOS rows. The enable bench raises EN 450 ns after the
       map's code, and the supply bench holds the map's code on the selects through its operating
       point. The supply bench prints the VREF current and idd counts it.
     - ``dac_reference`` at each corner (``results/review_dac_reference_*.txt``, DAC and varactor
       schematics): 84.5, 75.8 and 95.8 uA from VREF at typical, slow and fast, VBIAS 0, 0.557 and
       1.098 V at codes 0, 32 and 63 at slow. ``dac_settle`` from code 0: every code within half
       an LSB at the gates within 406 ns at slow and 315 ns at fast, 0.35 and 0.10 LSB off at EN.
       The settle run at slow (``results/review_settle_slow.txt``, extracted core): the gate 1.92
       mV off VBIAS at the window's start, VBIAS 12.2 mV above its operating point there, and
       59.8 CPU-s for the run on a loaded machine. The supply bench prints the VREF current and
       counts it in idd (CI run, README).
   * - DR17
     - moderate
     - C(LP) and C(LN) differ by 6.1 fF in the extraction at typical, with 4.1, 6.8 and 3.2 fF of
       difference in their coupling to VDD, VSS and TAIL, so supply and TAIL disturbances become
       differential error. DR11's 0.03 fF holds on the bank's schematic only.
     - Open. LP and LN are to be drawn as mirror images with the VDD, VSS and TAIL straps under
       them, for each pair within 1 fF.
     - Not yet covered. A review run is to print C(LP), C(LN) and their coupling by net.
   * - DR18
     - serious
     - The trim from the top of the legal word range at slow (offset 56, slope -8) stepped band
       0 up past the peak of KVCO against code and stopped at 63/-9 with kvco_max 136.3 MHz/V and
       a trimmed ratio of 1.405.
     - Each band's first step follows the sign of its error, only points on the rising branch
       enter a secant, and a point past the peak caps its band from above. An extrapolation
       reaches at most twice the probe, and a band that runs out of codes stops with the reason.
       The README's legal word range bounds every band's code at 32 to 56.
     - tcltests on synthetic curves with a turnover and a peak, started from 56/-8, 63/0, 46/2
       and 20/0 (``tests/trimfit.test``, ``tests/modeltrim.test``). ``make trim CORNER=ss
       START=56/-8`` on the extracted core went through 50/-2 and 38/4 to 40/3, with kvco_max
       102.6 MHz/V and a trimmed ratio of 1.032 (``results/trim_from_56_m8_ss_-20C_1.71V.txt``).
   * - DR19
     - moderate
     - With the default word at slow, KVCO is 94 to 103 MHz/V between Vtune 0.3 and 0.55 V but
       -4.3 to 25.4 MHz/V between 0.55 and 0.8 V, and the datasheet gives the loop designer no
       usable Vtune window.
     - Open. The datasheet is to give KVCO in each half of the range for every band at each
       corner with the trimmed word, and the Vtune window where KVCO stays at or above 40 MHz/V.
     - Not yet covered. ``make tune`` is to take the trimmed word and be recorded at each corner.
   * - DR20
     - serious
     - The tail's gates took the reference diode's 1/f noise unfiltered, and the tail current
       moves f by about 110 kHz/uA, so the bias set the phase noise at 1 MHz at about -88 dBc/Hz by
       the impulse sensitivity function, far above the Leeson estimate of the stretch row, which
       counts white noise at the DC balance point only.
     - The tail units are L 2 with 60 mV of degeneration under a low-Vt cascode that also enables
       them. Their gates are filtered from a 1 mA copy of the reference by 1.27 MOhm onto about
       55 pF, and the cascode's bias by 210 kOhm onto 6 pF. A bypass shorts both filters while EN
       is low and for about 130 to 150 ns after it rises. The buffer's tail sits on IREF. The stretch
       row keeps the Leeson estimate, and the ISF estimate is printed beside it.
     - ``make phase-noise`` (estimate by the impulse sensitivity function, extracted core, band 8,
       0.55 V): -88.23 dBc/Hz at typical before (``results/phase_noise_unfiltered_tail_tt_27C_1.8V.txt``)
       and -111.75 after (``results/phase_noise_tt_27C_1.8V.txt``, default word 36/3, code 39), against
       a budget of -110: the bias -118.9, the legs' 1/f -118.8, their white noise -115.2, every white
       source -113.9.
       The pushing-only mode at slow and fast: 129.6 and 95.3 kHz/uA, and -112.8 and -113.7 dBc/Hz
       from the tail's low-frequency noise (``results/pushing_*``). The CI noise bench prints the pushing
       and the low-frequency terms at every corner. tcltests check the arithmetic on a known ISF
       and noise, a swapped sign and a truncated run (``tests/isf.test``, ``tests/pushing.test``).
