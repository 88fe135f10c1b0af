PDK_ROOT ?= /opt/pdk
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CORNERS := tt_027C_1v80 ss_125C_1v71 ff_n40C_1v89

.PHONY: all venv netlists corners loop test signoff plots clean

all: netlists corners

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem needs a ~/.xschem and exits 1 with no netlist when many runs start at once
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(or $(HOME),/tmp)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(@D) -N $(@F) $<
	@test -s $@

corners: $(patsubst %,build/corners/%.spice,$(CORNERS))

# design-aid model headers, the same model files that signoff loads at each corner
build/corners/tt_027C_1v80.spice: | venv
	@mkdir -p $(@D)
	$(PYTHON) benches/corner_header.py tt typical 27 1.8 > $@

build/corners/ss_125C_1v71.spice: | venv
	@mkdir -p $(@D)
	$(PYTHON) benches/corner_header.py ss high 125 1.71 > $@

build/corners/ff_n40C_1v89.spice: | venv
	@mkdir -p $(@D)
	$(PYTHON) benches/corner_header.py ff low -40 1.89 > $@

# typical closed loop on transistors, with the lock-transient plot
loop: netlists venv
	signoff sim signoff/empex.toml loop --corner tt_027C_1v80
	cp build/signoff/empex.sim.loop/spec/loop/tt_027C_1v80/lock.png doc/plots/lock_tt.png

test: netlists venv
	$(PYTHON) -m pytest -q tests
	$(MAKE) signoff

# every configuration in signoff/, whole; the verdict is the last line
signoff: netlists venv
	@echo "open items (signoff/pending):"; cat signoff/pending
	@status=0; for config in $$(ls signoff/*.toml | grep -v limits); do \
	  signoff run $$config || status=1; done; exit $$status

# tuning curves and lock transient from the last whole sign-off run, for doc/plots
plots:
	for corner in $(CORNERS); do \
	  cp build/signoff/empex/spec/vco/$$corner/tuning.png doc/plots/tuning_$$corner.png || exit 1; done
	cp build/signoff/empex/spec/loop/tt_027C_1v80/lock.png doc/plots/lock_tt.png

clean:
	rm -rf build
