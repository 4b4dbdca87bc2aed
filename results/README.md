# Recorded runs

The frequency, start-up, supply and noise records simulate the extracted core (the project's own
Magic extraction of the drawn core) with the DAC and the buffer as schematics, and each bench
that builds its own decks says "extracted" in its first lines. Sign-off's summary under each
record still says "met on the schematic", because the DAC and the buffer are schematics. The
review records marked schematic below run the core's schematic leaves (`--schematic`), since
they probe or load a leaf. core_signoff.txt is sign-off's own extraction of the core alone. All
were made on 2026-12-20 or 2026-12-21, with the circuit of the commit that added or last changed
the file. The tail and the DAC were redesigned after the tune, turnover, enable-seed, bank,
crossings and model-records runs, which were not repeated, so those records show the circuit
before it. The records of the CI run of commit e71e0be and phase_noise_tt_27C_1.8V.txt ran with
ngspice's KLU solver, the others with its default solver; on the same decks the two agree to
seven digits in frequency (design notes, "CI over its CPU budget"). The trim search's first step
from one point is now sized by each end band's gain, and from 56/-8 that step is the probe, as
in trim_from_56_m8_ss_-20C_1.71V.txt.

| File | Run |
|---|---|
| tune_tt_27C_1.8V.txt, tune_ss_-20C_1.71V.txt, tune_ff_85C_1.89V.txt | `make tune` at typical, `make tune CORNER=ss TEMP=-20 VDD=1.71`, `make tune CORNER=ff TEMP=85 VDD=1.89`: every band at Vtune 0.3, 0.55 and 0.8 V with the default word |
| trim_tt_27C_1.8V.txt, trim_ss_-20C_1.71V.txt, trim_ff_85C_1.89V.txt | the trim bench's log at each corner in the CI run of commit e71e0be (`signoff run signoff/alykvco.toml`), the same bench that `make trim` runs: the trim search and the trim bench's rows |
| trim_from_56_m8_ss_-20C_1.71V.txt | `make trim CORNER=ss START=56/-8` with two ngspice workers (`TRIM_WORKERS=2`): the trim search from word 56/-8, with the untrimmed rows still at the default word |
| step78_tt.txt | the step78 bench's log for each of its five mismatch samples in the same CI run |
| enable_tt.txt, enable_slow.txt, enable_fast.txt | the enable bench's measurements at each corner in the CI run of commit e71e0be |
| supply_tt.txt | the supply bench's post-processing log in the same CI run |
| noise_tt.txt, noise_slow.txt, noise_fast.txt | the noise bench's log at each corner in the same CI run, with its breakdown, the Leeson estimate and the pushing's low-frequency terms |
| phase_noise_unfiltered_tail_tt_27C_1.8V.txt | `make phase-noise CORNER=tt` on the core with the tail bias as first drawn (no filter): the impulse sensitivity function of six injection points at 12 phases, the pushing of a +/-20 uA tail step, and the phase noise at 1 MHz by source, an estimate by the impulse sensitivity function |
| phase_noise_tt_27C_1.8V.txt | `make phase-noise CORNER=tt` (six ngspice workers, `FREQRUN_WORKERS=6`) on the quiet tail with the default word 36/3, on 2026-12-21: the same bench and figures as the record above |
| isf_step_tt_27C_1.8V.txt | `make phase-noise CORNER=tt PHASE_NOISE_BENCH=isf_step`: the phase steps of 10 fC impulses at three phases across LP and LN and three into TAIL, at 8, 4 and 1 ps |
| pushing_ss_-20C_1.71V.txt, pushing_ff_85C_1.89V.txt | `make phase-noise CORNER=ss TEMP=-20 VDD=1.71` (and ff): the pushing of the tail step and the 1/f terms of the tail bias and legs through it, no impulse runs |
| model_ss_-20C_1.71V.txt | the model bench's log at slow in the same CI run (the bench that `make model-check CORNER=ss` runs): its block runs, the model and the transistors at bands 0, 7 and 15 and Vtune 0.3, 0.55 and 0.8 V, side by side |
| model_records_ss_-20C_1.71V.txt | `make model-records CORNER=ss`: from that run's parameter file, the model's f against Vtune in 10 mV steps for every band and each pair's overlap, default word (model) |
| map_rtl.txt | `signoff sim signoff/alykvco.toml map_rtl`, the map's Icarus bench and reset test |
| map_flow.txt | `signoff sim signoff/alykvco.toml map_flow`, the map through the OpenROAD flow, its slacks and violations |
| review_settle_slow.txt | `make review-runs`: gate bias against VBIAS and VBIAS against its operating point at the window start, both half windows, and each point at the 4 ps step and at 2 ps |
| review_core_op_slow.txt | `make review-runs`, schematic: the tail legs' and the cascode's Vds against their Vdsat at the DC point, and the tail current, for ATRIM 0 to 3 at slow |
| review_dac_settle_slow.txt, review_dac_settle_fast.txt | `make review-runs`, schematic: every DAC code stepped from code 0 into the varactor cell at slow and fast, with the error left when the enable bench raises EN |
| review_dac_reference_tt.txt, review_dac_reference_slow.txt, review_dac_reference_fast.txt | `make review-runs`, schematic: the DAC from 1.2 V through 200 Ohm into the varactor cell, its VREF current, VBIAS at codes 0, 32 and 63 and its output resistance, at each corner |
| review_enable_seed_slow.txt | `make review-runs`: the enable bench at slow with no seed, 50 uV and 500 uV |
| review_bank_rp_tt.txt, review_bank_rp_slow.txt, review_bank_rp_fast.txt | `make review-runs`, schematic: the bank's differential parallel resistance and capacitance at 2.87 GHz, bands 0, 8 and 15, at each corner |
| review_bank_swing_fast.txt | `make review-runs`, schematic: the off switch nodes in a running core at fast, band 0 |
| review_turnover_slow.txt, review_turnover_fast.txt | `make review-runs`: centre KVCO of bands 0 and 15 at codes 16 to 32, where the varactors' slope turns over |
| core_signoff.txt | `signoff run signoff/alykvco_core.toml` on the drawn core, with the start-up figures of the extracted core at each corner |
| crossings.md, crossings_*.txt | each block's shortest bench at six crossed corners, `signoff sim review/crossings.toml BENCH --corner NAME`, with the table of what passed (schematic leaves, before the core was extracted) |

The sweep records are the bench's own log, with each run's frequency, swing and CPU seconds as it
finished, followed by sign-off's summary.
