PDK_ROOT ?= /opt/pdk
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(patsubst cells/%.sch,build/netlist/%.spice,$(SCHEMATICS))
CORNERS := tt_027C_1v80 ss_125C_1v71 ff_n40C_1v89
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# CI's budget in ngspice's count (iterations times equations, G): 18 until the divider's layout and
# the controller's flow land, 21 after; each bench run at one corner within 2.5
WORK_LIMIT := 18
RUN_LIMIT := 2.5

.PHONY: all venv netlists corners loop test reference signoff work plots clean

all: netlists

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

# design-aid model headers for benches/dev, copied from the last signoff run at that corner
build/corners/%.spice:
	@mkdir -p $(@D)
	@header=$$(ls -t build/signoff/*/spec/*/$*/header.spice 2>/dev/null | head -1); \
	  test -n "$$header" || { echo "no signoff run at $* yet: run a bench there first" >&2; exit 1; }; \
	  cp "$$header" $@

corners: $(patsubst %,build/corners/%.spice,$(CORNERS))

# whole closed loop on transistors from the preset at the typical corner, with the lock plot
loop: netlists venv
	$(PYTHON) benches/loop.py --whole
	cp build/signoff/empex.sim.loop/spec/loop/tt_027C_1v80_whole_1.0/lock.png doc/plots/lock_tt.png

test: netlists venv
	$(PYTHON) -m pytest -q tests
	$(MAKE) reference
	@status=0; $(MAKE) signoff || status=1; $(MAKE) work || status=1; exit $$status

# fixed deck whose CPU time is the unit for the tools that the count does not reach
reference: venv
	$(PYTHON) -m empex.work reference benches/reference.sp build/reference

# every configuration in signoff/, whole; the verdict is the last line
signoff: netlists venv
	@echo "open items (signoff/pending):"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the count of the last whole sign-off run, by bench and fault
work: venv
	$(PYTHON) -m empex.work report $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS)) \
	  $(addprefix --config ,$(CONFIGS)) --reference build/reference/reference.json \
	  --pending signoff/pending --limit $(WORK_LIMIT) --run-limit $(RUN_LIMIT)

# tuning curves, settling run and phase noise estimate from the last whole sign-off run, for doc/plots
plots:
	for corner in $(CORNERS); do \
	  cp build/signoff/empex/spec/vco/$$corner/tuning.png doc/plots/tuning_$$corner.png || exit 1; done
	cp build/signoff/empex/spec/loop/tt_027C_1v80/lock.png doc/plots/settling_tt.png
	cp build/signoff/empex/spec/model/ss_125C_1v71/jitter_estimate.png doc/plots/phase_noise_ss.png

clean:
	rm -rf build
