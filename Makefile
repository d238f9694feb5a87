XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))
PYTHON ?= python3

.PHONY: all netlists test loop clean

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

clean:
	rm -rf build
