PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
PYTHON ?= python3

.PHONY: all netlists test loop model tuning-curves trim-sweep loop-behavioural logic-synth logic-reset logic-unit logic-bench clean

all: netlists logic-synth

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

test: logic-unit $(PACKAGES)
	$(PYTHON) -m pytest -q tests

# Main job: the closed loop on transistors at tt and its lock transient
LOOP_RUN := build/signoff/txpll.sim.loop/spec/loop/tt
loop: netlists $(PACKAGES)
	signoff sim signoff/txpll.toml loop --corner tt
	@mkdir -p doc/plots
	cp $(LOOP_RUN)/lock.png doc/plots/lock_transient.png

# Loop gains measured at tt and the loop model's bandwidth, margin and cold start
model: netlists $(PACKAGES)
	signoff sim signoff/txpll.toml model --corner tt

# Tuning curves of the bank at tt, from the vco bench
tuning-curves: netlists $(PACKAGES)
	signoff sim signoff/txpll.toml vco --corner tt
	@mkdir -p doc/plots
	PYTHONPATH=python $(PYTHON) -m filament.vco build/signoff/txpll.sim.vco/spec/vco/tt/run.log --plot doc/plots/tuning_curves.png

# Every trim code at vdda/2 at band 8 and at the band that a search at vdda/2 settles on, one run of the
# vco bench with -D trim_sweep a corner (outside CI, 7 to 12 CPU-min a corner)
TRIM_CORNERS ?= tt slow fast
TRIM_SWEEP := build/trim_sweep
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
trim-sweep: netlists $(PACKAGES)
	@for corner in $(TRIM_CORNERS); do \
	    case $$corner in \
	        tt)   set -- tt typ typ typ tt 27 2.5 1.2 ;; \
	        slow) set -- ss wcs wcs wcs ss 125 2.375 1.14 ;; \
	        fast) set -- ff bcs bcs bcs ff -40 2.625 1.26 ;; \
	        *) echo "unknown corner $$corner"; exit 2 ;; \
	    esac; \
	    run=$(TRIM_SWEEP)/$$corner; mkdir -p $$run; \
	    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$run/; \
	    { head -n 1 benches/vco.sp; \
	      echo ".lib $(MODELS)/cornerMOSlv.lib mos_$$1"; echo ".lib $(MODELS)/cornerMOShv.lib mos_$$1"; \
	      echo ".lib $(MODELS)/cornerRES.lib res_$$2"; echo ".lib $(MODELS)/cornerCAP.lib cap_$$3"; \
	      echo ".lib $(MODELS)/cornerHBT.lib hbt_$$4"; echo ".lib $(MODELS)/cornerDIO.lib dio_$$5"; \
	      echo ".option seed=1"; echo ".temp $$6"; echo ".param vdd=$$7"; echo ".param vdig=$$8"; \
	      echo ".include $(CURDIR)/spice/coil.lib"; \
	      for netlist in $(CURDIR)/build/xschem/*.spice; do echo ".include $$netlist"; done; \
	      tail -n +2 benches/vco.sp | sed 's#\.\./spice/#$(CURDIR)/spice/#'; } > $$run/run.sp; \
	    ( cd $$run && /usr/bin/time -o cpu.txt -f "%U %S" env PDK=ihp-sg13g2 ngspice -D trim_sweep -b run.sp > run.log 2>&1 ) || \
	        { tail -n 20 $$run/run.log; exit 1; }; \
	done
	PYTHONPATH=python $(PYTHON) -m filament.vco --sweep $(foreach corner,$(TRIM_CORNERS),$(TRIM_SWEEP)/$(corner)/run.log)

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
