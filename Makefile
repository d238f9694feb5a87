XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
PYTHON ?= python3

.PHONY: all netlists test loop loop-behavioural clean

all: netlists

netlists: $(NETLISTS)

# Leaf cells as subcircuits; memory undo keeps parallel runs from racing on HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -o build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit written"; rm -f $@; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

loop: netlists
	signoff sim signoff/txpll.toml loop --corner tt

# Design aid: the loop on behavioural oscillator, detector and pump at tt
loop-behavioural: build/xschem/lpf.spice build/xschem/refbuf.spice
	@mkdir -p build/behavioural
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/behavioural/
	sed 's#\.\./#../../#g' benches/loop_behavioural.sp > build/behavioural/run.sp
	cd build/behavioural && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1
	PYTHONPATH=python $(PYTHON) -m filament.loop build/behavioural/loop_behavioural.raw --start 6e-9

clean:
	rm -rf build
