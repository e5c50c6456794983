PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEM_HOME := $(CURDIR)/build/xschem_home
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard layout/*.tcl))
JOINED := $(patsubst layout/%.tcl,build/extracted/%.joined.spice,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORNER ?= tt

# the project's own Python, since a new machine's system Python takes no packages
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PACKAGES := pytest numpy scipy matplotlib cocotb klayout

.PHONY: all python netlists gds layout lock loop vco logic reset flow plots test unit signoff crossings wake drift bound clean
.DELETE_ON_ERROR:

all: netlists lock

python: $(VENV)/ready

# rebuilt only when the list of packages changes
ifneq ($(shell cat $(VENV)/ready 2>/dev/null),$(PACKAGES))
.PHONY: $(VENV)/ready
endif

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check $(PACKAGES)
	@echo $(PACKAGES) > $@

netlists: $(NETLISTS) | python

gds: $(LAYOUTS)

layout: $(LAYOUTS) $(JOINED)

# magic leaves EXTBlock out of its rppd and rhigh resistors, so klayout adds it
build/gds/%.gds: layout/%.tcl layout/extblock.py | python
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/gds/$*.log 2>&1
	@test -s $@ || { tail -20 build/gds/$*.log; echo "magic wrote no $@"; exit 1; }
	python3 layout/extblock.py $@

# the loop simulates the extraction with each transistor's fingers joined
build/extracted/%.joined.spice: build/gds/%.gds build/netlist/%.spice layout/fingers.py | netlists
	signoff extract signoff/$*.toml $*
	python3 layout/fingers.py build/extracted/$*.spice build/netlist/$*.spice > $@

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x -o build/netlist \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@grep -q '^\.subckt $*\b' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# one bench at one corner, while designing
lock loop vco pfdcp: netlists layout
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

logic reset flow: | python
	signoff sim signoff/pll.toml $@

# shortest bench of each block at the crossing corners, outside CI
crossings: netlists layout
	benches/crossings.sh
	DRAWN=1 benches/crossings.sh bank_dnl core_startup

# largest first-edge error that relocks in time, from the last loop runs at the three corners
LOOP_RUNS ?= build/signoff/pll.sim.loop/spec/loop
bound: | python
	python3 -m model.bound $(foreach corner,tt ss_hot ff_cold,$(LOOP_RUNS)/$(corner)/characterisation.json)

# wake from standby and drift between the extremes on the whole deck, outside CI
wake drift: netlists
	@mkdir -p build/standby/$@_$(CORNER)
	benches/corner.sh $(CORNER) build/standby/$@_$(CORNER) python3 $(CURDIR)/benches/standby.py $@ \
	  > build/standby/$@_$(CORNER)/figures.txt; status=$$?; cat build/standby/$@_$(CORNER)/figures.txt; exit $$status

# from the last signoff run of the configuration
plots: $(LAYOUTS) | python
	python3 doc/plots/lock_transient.py build/signoff/pll/spec/lock
	python3 doc/plots/tuning_curves.py build/signoff/pll/spec/vco
	python3 doc/plots/phase_noise.py build/signoff/pll/spec/loop
	python3 doc/plots/oscillator_noise.py build/signoff/pll/spec/vco
	for gds in $(LAYOUTS); do python3 doc/plots/layout.py $$gds doc/$$(basename $$gds .gds)_layout.png || exit 1; done
	python3 doc/plots/routed.py build/signoff/pll/spec/flow/tt/results/ihp-sg13g2/pll_ctrl/base/6_final.gds \
	  $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyp doc/pll_ctrl_layout.png

unit: | python
	python3 -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: unit signoff

clean:
	rm -rf build
