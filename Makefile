PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
PYTHON ?= python3

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layout layout-plot test loop loop-starts loop-response drift model trim-temperature tuning-curves trim-sweep crossings loop-behavioural logic-synth logic-reset logic-unit logic-bench logic-flow logic-layout-plot clean

all: netlists layout logic-synth

# PYTHON PACKAGES
# The stamp is kept per interpreter, so that a switch to another venv installs again.
PYTHON_PREFIX := $(shell $(PYTHON) -c 'import sys; print(sys.prefix)' 2>/dev/null)
PACKAGES := build/python$(PYTHON_PREFIX)/packages.stamp
$(PACKAGES): requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# Leaf cells as subcircuits; memory undo keeps parallel runs from racing on HOME
# The kit's rc file takes its kit from PDK, which the machine may set to another kit.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 PDK_ROOT=$(PDK_ROOT) xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit written"; rm -f $@; exit 1; }

# Drawn divider. Magic runs in a folder of its own, as it would load a stale iqdiv.mag from its
# working folder.
layout: build/gds/iqdiv.gds
build/gds/iqdiv.gds: layout/iqdiv.tcl layout/add_extblock.py
	rm -rf build/layout/iqdiv
	mkdir -p build/layout/iqdiv build/gds
	cd build/layout/iqdiv && IQDIV_GDS=$(CURDIR)/build/layout/iqdiv/magic.gds PDK_ROOT=$(PDK_ROOT) \
	    magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/iqdiv.tcl </dev/null >magic.log 2>&1
	@! grep -i -E 'error|failed|invalid|unknown' build/layout/iqdiv/magic.log || { echo "magic: see build/layout/iqdiv/magic.log"; exit 1; }
	@test -s build/layout/iqdiv/magic.gds || { echo "magic wrote no GDS"; exit 1; }
	klayout -zz -r layout/add_extblock.py -rd source=build/layout/iqdiv/magic.gds -rd target=$@

layout-plot: build/gds/iqdiv.gds
	klayout -zz -r layout/plot.py -rd source=$< -rd target=doc/plots/iqdiv_layout.png

# Start-up logic through the stock OpenROAD flow as the flow bench runs it, and its picture
LOGIC_GDS := build/flow/run/results/ihp-sg13g2/txpll_logic/base/6_final.gds
logic-flow:
	SIGNOFF_DIR=build/flow sh flow/run.sh

logic-layout-plot:
	@test -s $(LOGIC_GDS) || { echo "no routed logic: run make logic-flow"; exit 1; }
	klayout -zz -r layout/plot.py -rd source=$(LOGIC_GDS) -rd target=doc/plots/logic_layout.png -rd size=800x800

test: logic-unit $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Main job: the closed loop on transistors at tt and its lock transient
LOOP_RUN := build/signoff/txpll.sim.loop/spec/loop/tt
loop: netlists layout $(PACKAGES)
	signoff sim signoff/txpll.toml loop --corner tt
	@mkdir -p doc/plots
	cp $(LOOP_RUN)/lock.png doc/plots/lock_transient.png

# The loop bench from the opposite start at every corner: -6 ps from the lock offset with the first
# free-running pass 50 mV off the preset, and 60 cycles to settle before the same phase step as in CI
# (outside CI, results in doc/loop_starts.md). make -j3 runs the corners side by side.
STARTS_CORNERS ?= tt slow fast
STARTS_OPTIONS ?= --start-ps -6 --preset-offset-mv 50 --settle 60
STARTS := build/loop_starts
STARTS_FIGURES := lock_drift_ps|step_error_pct|lock_point_ps|settle_drift_ps|start_error_ps|static_phase_error_ps|vtune_target_v|vtune_final_v|filter_split_mv|total_cpu_seconds
loop-starts: $(addprefix loop-start-,$(STARTS_CORNERS))
	@for corner in $(STARTS_CORNERS); do \
	    echo "$$corner:"; grep -E '^($(STARTS_FIGURES)) = ' $(STARTS)/$$corner/spec/loop/$$corner/command.log || exit 1; \
	done

loop-start-%: netlists layout $(PACKAGES)
	@mkdir -p $(STARTS)
	LOOP_BENCH_OPTIONS="$(STARTS_OPTIONS)" signoff sim benches/loop_starts.toml loop --corner $* --out $(STARTS)/$* \
	    > $(STARTS)/$*.log 2>&1 || { tail -n 20 $(STARTS)/$*.log; exit 1; }

# Closed-loop gain on transistors under reference phase modulation at both ends of the bandwidth row, through
# benches/response.toml (outside CI, 55 to 70 CPU-min a corner, results in doc/loop_response.md). signoff sim
# exits non-zero for an unmet row, so each corner's figures are read from its log whatever it returned.
# make -j3 runs the corners side by side.
RESPONSE_CORNERS ?= tt slow fast
RESPONSE := build/loop_response
RESPONSE_FIGURES := gain_low_db|phase_low_deg|gain_high_db|phase_high_deg|fit_residual_ps|cpu_seconds
loop-response: $(addprefix loop-response-,$(RESPONSE_CORNERS))
	@for corner in $(RESPONSE_CORNERS); do \
	    echo "$$corner:"; grep -E '^($(RESPONSE_FIGURES)) = ' $(RESPONSE)/$$corner/spec/response/$$corner/command.log || exit 1; \
	done

loop-response-%: netlists layout $(PACKAGES)
	@mkdir -p $(RESPONSE)
	-signoff sim benches/response.toml response --corner $* --out $(RESPONSE)/$* > $(RESPONSE)/$*.log 2>&1

# Free-running drift of the loop bench's held start over 15 ns at every corner, through benches/drift.toml
# (outside CI, results in doc/drift.md). make -j3 runs the corners side by side.
DRIFT_CORNERS ?= tt slow fast
DRIFT := build/drift
DRIFT_FIGURES := free_drift_mhz|free_trend_mhz|free_settled_ghz|vtune_drift_mv|vtune_shift_mv|drift_vtune_v|drift_cpu_seconds
drift: $(addprefix drift-,$(DRIFT_CORNERS))
	@for corner in $(DRIFT_CORNERS); do \
	    echo "$$corner:"; grep -E '^($(DRIFT_FIGURES)) = ' $(DRIFT)/$$corner/spec/drift/$$corner/command.log || exit 1; \
	done

drift-%: netlists layout $(PACKAGES)
	@mkdir -p $(DRIFT)
	signoff sim benches/drift.toml drift --corner $* --out $(DRIFT)/$* > $(DRIFT)/$*.log 2>&1 || { tail -n 20 $(DRIFT)/$*.log; exit 1; }

# Loop gains measured at tt and the loop model's bandwidth, margin and cold start
model: netlists layout $(PACKAGES)
	signoff sim signoff/txpll.toml model --corner tt

# Trim at one end of the temperature range and run at the other, through the model bench's own logic run:
# fast trims at 125 C and runs at -40 C, slow trims at -40 C and runs at 125 C, each run with the trim code
# that the trim step's logic held, passed in MODEL_BENCH_TRIM (outside CI, results in the note "Trim and
# temperature"). make -j2 runs the corners side by side.
# signoff sim also exits non-zero for any unmet row, so filament.trimtemperature judges each step from the
# bench's own log instead.
TRIM_TEMPERATURE := build/trim_temperature
TRIM_TEMPERATURE_CORNERS := fast slow
TRIM_AT_fast := 125
TRIM_AT_slow := -40
TRIM_TEMPERATURE_RUNS := $(addprefix trim-temperature-,$(TRIM_TEMPERATURE_CORNERS))
.PHONY: trim-temperature $(TRIM_TEMPERATURE_RUNS)
trim-temperature: $(TRIM_TEMPERATURE_RUNS)
	PYTHONPATH=python $(PYTHON) -m filament.trimtemperature \
	    $(foreach corner,$(TRIM_TEMPERATURE_CORNERS),--step $(corner) $(TRIM_TEMPERATURE)/$(corner)_trim $(TRIM_TEMPERATURE)/$(corner)_run)

$(TRIM_TEMPERATURE_RUNS): trim-temperature-%: netlists layout $(PACKAGES)
	@steps=$(TRIM_TEMPERATURE)/$*; rm -rf $${steps}_trim $${steps}_run; mkdir -p $(TRIM_TEMPERATURE); \
	echo "$*: trim at $(TRIM_AT_$*) C"; \
	signoff sim signoff/txpll.toml model --corner $* --at temp=$(TRIM_AT_$*) --out $${steps}_trim > $${steps}_trim.log 2>&1; \
	trim=$$(PYTHONPATH=python $(PYTHON) -m filament.trimtemperature --held-trim $${steps}_trim) || \
	    { tail -n 20 $${steps}_trim.log; exit 1; }; \
	echo "$*: trim code $$trim held, run at the corner's own temperature"; \
	MODEL_BENCH_TRIM=$$trim signoff sim signoff/txpll.toml model --corner $* --out $${steps}_run > $${steps}_run.log 2>&1; \
	PYTHONPATH=python $(PYTHON) -m filament.trimtemperature --step $* $${steps}_trim $${steps}_run || \
	    { tail -n 20 $${steps}_run.log; exit 1; }

# VCO DECK BY HAND
# The vco bench deck with the header of the corner in $$corner, as signoff would write it
VCO_DECK = { head -n 1 benches/vco.sp; sh benches/header.sh $$corner; \
	  echo ".include $(CURDIR)/spice/coil.lib"; \
	  for netlist in $(CURDIR)/build/xschem/*.spice; do echo ".include $$netlist"; done; \
	  tail -n +2 benches/vco.sp | sed 's\#\.\./spice/\#$(CURDIR)/spice/\#'; }

# Tuning curves of the bank at tt: nine vtune points at each of the 16 codes at the held trim code, in
# four runs of the vco bench with -D tuning_sweep that make -j4 runs side by side (outside CI, 6.6 to
# 7.7 CPU-min a run and 29 CPU-min in all, about 8 min with -j4)
TUNING := build/tuning_curves
TUNING_PARTS := 0 1 2 3
TUNING_RUNS := $(addprefix tuning-part-,$(TUNING_PARTS))
.PHONY: $(TUNING_RUNS)
tuning-curves: $(TUNING_RUNS) $(PACKAGES)
	@mkdir -p doc/plots
	PYTHONPATH=python $(PYTHON) -m filament.vco --tuning $(foreach part,$(TUNING_PARTS),$(TUNING)/part$(part)/run.log) \
	    --plot doc/plots/tuning_curves.png --run "make tuning-curves on $$(git describe --always --dirty --abbrev=7)"

$(TUNING_RUNS): tuning-part-%: netlists
	@corner=tt; run=$(TUNING)/part$*; rm -rf $$run; mkdir -p $$run; \
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$run/; \
	$(VCO_DECK) > $$run/run.sp; \
	( cd $$run && /usr/bin/time -o cpu.txt -f "%U %S" env PDK=ihp-sg13g2 \
	    ngspice -D tuning_sweep -D first_code=$$(($* * 4)) -D last_code=$$(($* * 4 + 3)) -b run.sp > run.log 2>&1 ) || \
	    { tail -n 20 $$run/run.log; exit 1; }

# Every trim code at vdda/2 at band 8, at the band that a search at vdda/2 settles on and at band 0, one
# run of the vco bench with -D trim_sweep a corner (outside CI, 5 to 7.5 CPU-min a corner). make -j7 runs
# the corners side by side.
TRIM_CORNERS ?= tt slow fast slowcold fasthot slowbcs fastwcs
TRIM_SWEEP := build/trim_sweep
trim-sweep: $(addprefix trim-sweep-,$(TRIM_CORNERS)) $(PACKAGES)
	PYTHONPATH=python $(PYTHON) -m filament.vco --sweep $(foreach corner,$(TRIM_CORNERS),$(TRIM_SWEEP)/$(corner)/run.log)

trim-sweep-%: netlists
	@corner=$*; run=$(TRIM_SWEEP)/$$corner; rm -rf $$run; mkdir -p $$run; \
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$run/; \
	$(VCO_DECK) > $$run/run.sp; \
	( cd $$run && /usr/bin/time -o cpu.txt -f "%U %S" env PDK=ihp-sg13g2 ngspice -D trim_sweep -b run.sp > run.log 2>&1 ) || \
	    { tail -n 20 $$run/run.log; exit 1; }

# CROSSINGS
# The vco, hold and model benches through benches/crossings.toml and every block bench, the bias supply
# sweep among them, at every crossing (outside CI, results in doc/crossings.md). make -j8 crossings runs
# them side by side; the trim sweep at the crossings is
# make -j4 trim-sweep TRIM_CORNERS="slowcold fasthot slowbcs fastwcs". signoff sim exits non-zero for an
# unmet row too, so a run stands when it printed its rows and no bench exited with an error.
CROSSINGS := slowcold fasthot slowbcs fastwcs
CROSSING_BENCHES := vco hold model
BLOCK_BENCHES := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
CROSSING := build/crossings
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(CROSSING_BENCHES),$(CROSSING)/$(corner)/$(bench).log))
BLOCK_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,$(BLOCK_BENCHES),$(CROSSING)/$(corner)/blocks/$(bench).log))
.PHONY: crossings crossing-benches crossing-blocks
crossings: crossing-benches crossing-blocks
crossing-benches: $(CROSSING_RUNS)
crossing-blocks: $(BLOCK_RUNS)

define crossing_rules
$(CROSSING)/$(1)/%.log: netlists layout $(PACKAGES)
	@mkdir -p $$(@D)
	signoff sim benches/crossings.toml $$* --corner $(1) --out $(CROSSING)/$(1)/$$* > $$@ 2>&1 || \
	    { grep -q '^Not a sign-off' $$@ && ! grep -q 'exited with' $$@; } || \
	    { tail -n 20 $$@; mv $$@ $$@.failed; exit 1; }

$(CROSSING)/$(1)/blocks/%.log: netlists
	@mkdir -p $$(@D)
	RUN_DIR=$(CURDIR)/$(CROSSING)/$(1)/blocks/$$* sh benches/blocks/run.sh $$* $(1) > $$@ 2>&1 || \
	    { tail -n 20 $$@; mv $$@ $$@.failed; exit 1; }
endef
$(foreach corner,$(CROSSINGS),$(eval $(call crossing_rules,$(corner))))

# Design aid: the loop on behavioural oscillator, detector and pump at tt, with SWAP naming the blocks
# that run as transistors
SWAP ?=
BEHAVIOURAL := build/behavioural/$(subst $(eval) ,-,$(or $(strip $(SWAP)),none))
loop-behavioural: netlists $(PACKAGES)
	@mkdir -p $(BEHAVIOURAL)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(BEHAVIOURAL)/
	sed -e 's#\.\./#../../../#g' $(foreach cell,$(SWAP),-e 's/ $(cell)_behavioural$$/ $(cell)/') benches/loop_behavioural.sp > $(BEHAVIOURAL)/run.sp
	cd $(BEHAVIOURAL) && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
	PYTHONPATH=python $(PYTHON) -m filament.loop $(BEHAVIOURAL)/loop_behavioural.raw --start 6e-9

# Start-up logic: generic synthesis, failing on any latch or multiple driver
LOGIC_RTL := $(wildcard rtl/*.sv)
LATCHES := t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH* t:$$_SR_*
logic-synth:
	@mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p 'read_slang $(LOGIC_RTL); synth -top txpll_logic; check -assert; select -assert-none $(LATCHES); stat; write_verilog -noattr build/logic/txpll_logic.v'

# Outputs after reset, printed as the one figure reset_unknown_outputs
logic-reset:
	@mkdir -p build/logic
	iverilog -g2012 -Ibenches/logic -o build/logic/reset_tb.vvp benches/logic/reset_tb.sv $(LOGIC_RTL)
	vvp -n build/logic/reset_tb.vvp

# Short testbenches of the logic blocks
LOGIC_UNITS := watchdog_tb sequence_tb
logic-unit:
	@mkdir -p build/logic
	@for bench in $(LOGIC_UNITS); do \
	    iverilog -g2012 -Ibenches/logic -o build/logic/$$bench.vvp benches/logic/$$bench.sv $(LOGIC_RTL) && \
	    vvp -n build/logic/$$bench.vvp || exit 1; \
	done

# Closed-loop logic bench on the block models. LOGIC_CASE picks a case and LOGIC_ARGS takes model
# plusargs fitted at a corner; the tt values are the bench's defaults.
LOGIC_MODELS := $(wildcard models/*.sv)
LOGIC_OUT ?= build/logic
LOGIC_CASE ?= all
LOGIC_ARGS ?=
logic-bench:
	@mkdir -p $(LOGIC_OUT)
	iverilog -g2012 -Ibenches/logic -o $(LOGIC_OUT)/logic_tb.vvp -s logic_tb $(LOGIC_MODELS) $(LOGIC_RTL) benches/logic/logic_tb.sv
	cd $(LOGIC_OUT) && vvp -n logic_tb.vvp +case=$(LOGIC_CASE) $(LOGIC_ARGS)

clean:
	rm -rf build
