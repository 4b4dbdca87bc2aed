# alykvco build and verification

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
CONFIG := signoff/alykvco.toml

CELLS := alykvco_pair alykvco_tail alykvco_bank alykvco_varactor alykvco_dac alykvco_buffer
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
MAP_COSIM := $(BUILD)/rtl/alykvco_map_cosim

# make tune CORNER=ss TEMP=-20 VDD=1.71: corner names of the kit, mapped to the sign-off corners
CORNER ?= tt
SIGNOFF_CORNER_tt := tt
SIGNOFF_CORNER_ss := slow
SIGNOFF_CORNER_ff := fast
DEFAULT_TEMP_tt := 27
DEFAULT_TEMP_ss := -20
DEFAULT_TEMP_ff := 85
DEFAULT_VDD_tt := 1.8
DEFAULT_VDD_ss := 1.71
DEFAULT_VDD_ff := 1.89
TEMP ?= $(DEFAULT_TEMP_$(CORNER))
VDD ?= $(DEFAULT_VDD_$(CORNER))
SIM_CORNER = $(or $(SIGNOFF_CORNER_$(CORNER)),$(error CORNER must be tt, ss or ff, not $(CORNER)))

.PHONY: all build netlist map-cosim map-rtl map-flow test test-tcl signoff tune trim phase-noise review-runs core-gds pex core-png model-check model-records datasheet clean
all: build

build: netlist map-cosim core-gds pex

netlist: $(NETLISTS)

# Runs that start together need the in-memory undo, and a missing ~/.xschem makes some exit 1.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

map-cosim: $(MAP_COSIM).built

$(MAP_COSIM).vvp: rtl/alykvco_map.sv tb/map_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s alykvco_map_cosim $^

# ngspice lowercases the d_cosim model line, so the .vvp path must have no capitals.
$(MAP_COSIM).built: $(MAP_COSIM).vvp
	@case '$(CURDIR)' in *[A-Z]*) echo "d_cosim needs a lowercase project path, not $(CURDIR)"; exit 1;; esac
	echo '* $(<F) is built' > $@

# self-checking bench and reset test of the map in Icarus, as signoff runs them
map-rtl:
	tclsh tcl/map_rtl.tcl $(BUILD)/map_rtl

# The suite's last line is its count, and signoff's verdicts are printed before it. Two benches
# run at once, and each frequency command starts half of the cores as ngspice workers, so that
# together they keep every core busy.
test: build
	@status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run -j 2 $$config || status=1; \
	done; \
	echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending || true; \
	tclsh tests/all.tcl || status=1; \
	exit $$status

test-tcl:
	tclsh tests/all.tcl

signoff: build
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run -j 2 $$config || exit 1; \
	done

# The map through the OpenROAD flow, with the flow's results, logs and reports in its run folder
map-flow:
	tclsh tcl/map_flow.tcl $(BUILD)/map-flow

# signoff sim prints only when the bench ends, so the bench's own log is followed to show each
# run as it finishes. The record is that log with sign-off's summary after it. The second
# argument names the record and the run folder, and the third adds options to signoff sim.
define sweep
	@mkdir -p results $(BUILD)/signoff
	@out=$(BUILD)/signoff/$(1)$(2)-$(CORNER); record=results/$(1)$(2)_$(CORNER)_$(TEMP)C_$(VDD)V.txt; rm -rf $$out; \
	signoff sim $(CONFIG) $(1) --out $$out --corner $(SIM_CORNER) --at temp=$(TEMP) --at vdd=$(VDD) $(3) \
	  > $$out.summary 2>&1 & sim=$$!; \
	until ls $$out/spec/$(1)/*/command.log > /dev/null 2>&1 || ! kill -0 $$sim 2> /dev/null; do sleep 2; done; \
	tail --pid=$$sim -n +1 -f $$out/spec/$(1)/*/command.log 2> /dev/null; \
	wait $$sim; status=$$?; cat $$out.summary; \
	cat $$out/spec/$(1)/*/command.log $$out.summary > $$record; exit $$status
endef

tune: build
	$(call sweep,tune)

# make trim CORNER=ss START=56/-8 starts the search from that word instead of the default word
# and records it as results/trim_from_56_m8_ss_-20C_1.71V.txt.
START ?=
trim: build
	$(call sweep,trim,$(if $(START),_from_$(subst /,_,$(subst -,m,$(START)))),$(if $(START),--at start=$(START)))

# Phase noise at 1 MHz by the impulse sensitivity function at typical, and the pushing bench
# (pushing and the 1/f terms, no impulse runs) at slow and fast. PHASE_NOISE_BENCH=isf_step
# repeats the check of the impulse runs' time step. FREQRUN_WORKERS sets how many ngspice runs go
# at once (half of the cores by default).
PHASE_NOISE_BENCH_tt := phase_noise
PHASE_NOISE_BENCH_ss := pushing
PHASE_NOISE_BENCH_ff := pushing
PHASE_NOISE_BENCH ?= $(PHASE_NOISE_BENCH_$(CORNER))

phase-noise: build
	$(call sweep,$(PHASE_NOISE_BENCH))

# design-review runs, each recorded under results/. Those that probe or load a leaf of the core
# run on the leaf schematics, through a configuration of their own.
REVIEW := review/leaves.toml
review-runs: build
	@mkdir -p results
	set -o pipefail; signoff sim $(CONFIG) settle --corner slow --out $(BUILD)/signoff/review-settle | tee results/review_settle_slow.txt
	cat $(BUILD)/signoff/review-settle/spec/settle/*/command.log >> results/review_settle_slow.txt
	set -o pipefail; signoff sim $(REVIEW) core_op --corner slow --out $(BUILD)/signoff/review-core-op | tee results/review_core_op_slow.txt
	set -o pipefail; for corner in slow fast; do \
	  signoff sim $(REVIEW) dac_settle --corner $$corner --out $(BUILD)/signoff/review-dac-$$corner \
	    | tee results/review_dac_settle_$$corner.txt || exit 1; \
	done
	set -o pipefail; for corner in tt slow fast; do \
	  signoff sim $(REVIEW) dac_reference --corner $$corner --out $(BUILD)/signoff/review-dac-reference-$$corner \
	    | tee results/review_dac_reference_$$corner.txt || exit 1; \
	done
	set -o pipefail; signoff sim $(CONFIG) enable --corner slow --at seed_uv=0,50,500 --out $(BUILD)/signoff/review-enable | tee results/review_enable_seed_slow.txt
	for corner in tt slow fast; do \
	  signoff sim $(REVIEW) bank_rp --corner $$corner --out $(BUILD)/signoff/review-bank-rp-$$corner \
	    | tee results/review_bank_rp_$$corner.txt || exit 1; \
	done
	set -o pipefail; signoff sim $(REVIEW) bank_swing --corner fast --out $(BUILD)/signoff/review-bank-swing | tee results/review_bank_swing_fast.txt
	for corner in slow fast; do \
	  signoff sim $(CONFIG) turnover --corner $$corner --out $(BUILD)/signoff/review-turnover-$$corner > $(BUILD)/signoff/turnover-$$corner.txt || exit 1; \
	  cat $(BUILD)/signoff/review-turnover-$$corner/spec/turnover/*/command.log $(BUILD)/signoff/turnover-$$corner.txt \
	    | grep -v '^progress' | tee results/review_turnover_$$corner.txt; \
	done

# The drawn core. Extraction is capacitance only.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_LEAVES := alykvco_pair alykvco_tail alykvco_bank alykvco_varactor

core-gds: $(BUILD)/gds/alykvco_core.gds $(BUILD)/lvs/alykvco_core.spice

$(BUILD)/gds/alykvco_core.gds: layout/core.tcl
	@mkdir -p $(BUILD)
	BUILD=$(BUILD) $(MAGIC) $< > $(BUILD)/core-gds.log 2>&1 || { tail -20 $(BUILD)/core-gds.log; exit 1; }

pex: $(BUILD)/pex/alykvco_core.spice

$(BUILD)/pex/alykvco_core.spice: $(BUILD)/gds/alykvco_core.gds
	@mkdir -p $(@D)
	cd $(BUILD)/mag && $(MAGIC) <<< 'load alykvco_core; extract no resistance; extract all; ext2spice format ngspice; ext2spice subcircuit top on; ext2spice cthresh 0; ext2spice merge aggressive; ext2spice -o $(abspath $@); quit -noprompt' > ../pex.log 2>&1
	@grep -q '^.subckt alykvco_core' $@ || { echo "extraction of alykvco_core failed, see $(BUILD)/pex.log"; exit 1; }

# Schematic view for LVS: the core and its leaves, without the wire-load estimates (the
# plain capacitors), which the layout replaces. Magic extracts res_high_po under the kit's
# name for each width, so the view names the resistors the same way.
$(BUILD)/lvs/alykvco_core.spice: spice/alykvco_core.spice $(CORE_LEAVES:%=$(BUILD)/xschem/%.spice)
	@mkdir -p $(@D)
	{ echo '* alykvco_core for LVS'; \
	  for leaf in $(filter-out $<,$^); do grep -v -E '^C' $$leaf; done; \
	  grep -v '^\*' $<; } | sed -E 's/sky130_fd_pr__res_high_po W=0\.(35|69) /sky130_fd_pr__res_high_po_0p\1 /' > $@

PYTHON_EXE ?= python3

# Picture of the drawn core for the documents
core-png: $(BUILD)/gds/alykvco_core.gds
	$(PYTHON_EXE) layout/plot_core.py $< doc/core_layout.png

# Datasheet and plots, from the figure tables that `make test` leaves and the recorded runs.
# The start-up plot needs the enable bench's waveform, which is simulated here when missing.
VALUES ?= $(BUILD)/signoff/alykvco/spec/values.csv
CORE_VALUES ?= $(BUILD)/signoff/alykvco_core/spec/values.csv
ENABLE_RUN := $(BUILD)/signoff/rec-enable-slow

datasheet:
	@if [ ! -f $(ENABLE_RUN)/spec/enable/slow/startup.txt ]; then \
	  $(MAKE) build && signoff sim $(CONFIG) enable --corner slow --out $(ENABLE_RUN) || exit 1; \
	fi
	tclsh tcl/datasheet.tcl -values $(VALUES) -core-values $(CORE_VALUES) -enable $(ENABLE_RUN)/spec/enable/slow

# The model bench at one corner, with its nine points side by side, and the long records
# (every band against Vtune, each pair's overlap) from the parameter file that run wrote
model-check: build
	$(call sweep,model)

model-records:
	@mkdir -p results
	set -o pipefail; parameters=$$(ls $(BUILD)/signoff/model-$(CORNER)/spec/model/*/model_parameters.txt 2> /dev/null | head -1); \
	tclsh tcl/model_records.tcl "$$parameters" $(abspath $(BUILD))/model-records-$(CORNER) \
	  | tee results/model_records_$(CORNER)_$(TEMP)C_$(VDD)V.txt

clean:
	rm -rf $(BUILD)
