PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/home
PYTHON ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))
MERGED := $(addprefix build/merged/,$(addsuffix .spice,$(DRAWN)))
EXTRACTED := $(addprefix build/extracted/,$(addsuffix .spice,$(DRAWN)))

.PHONY: all build layout merged render sim flow model crossings test pytest signoff pending clean
all: build

build: $(NETLISTS) cosim layout merged

include benches/cosim.mk

# xschem crashes without a HOME holding .xschem, and shares undo files between jobs otherwise
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >$(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -nE '\bnet[0-9]+\b' $@ || { echo "$@: unnamed net, a label is off its pin"; rm -f $@; exit 1; }

layout: $(LAYOUTS)

# each leaf is drawn in a folder of its own, because Magic reuses any .mag of the same name
build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >magic.log 2>&1
	@grep -q '^drc errors: 0$$' build/layout/$*/magic.log || { echo "$@: Magic DRC errors, see build/layout/$*/magic.log"; exit 1; }
	mv build/layout/$*/$*.gds $@

merged: $(MERGED)
.SECONDARY: $(EXTRACTED)

# sign-off's own extraction, one instance a finger, taken through the core's
# configuration because lenif.toml names the merged netlist that comes from it
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice
	signoff extract signoff/lenif_core.toml $* >build/layout/$*/extract.log 2>&1 || { cat build/layout/$*/extract.log; exit 1; }

# parallel fingers as one instance with m and mult, checked against the extraction net by net
build/merged/%.spice: build/extracted/%.spice lenif/merge.py
	@mkdir -p $(@D)
	$(PYTHON) -m lenif.merge $< $@

# the PNGs in doc/ are committed, so this runs by hand after a layout changes
render: layout
	$(KLAYOUT_PYTHON) doc/render_layout.py build/layout doc

sim: build
	signoff sim signoff/lenif.toml function --corner tt

# the model at each corner from its bench, with transistor spot checks off the decades at tt;
# the CSV files in doc/ are committed, so this runs by hand after the circuit changes
MODEL_RUNS := build/model
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_LOGS := $(foreach corner,$(MODEL_CORNERS),$(MODEL_RUNS)/$(corner)/spec/model/$(corner)/command.log)
RUN ?= the model bench runs of commit $(shell git rev-parse --short HEAD)

model: $(MODEL_LOGS)
	$(PYTHON) -m lenif.sweep $(MODEL_RUNS) doc --run "$(RUN)"

$(MODEL_RUNS)/tt/spec/model/tt/command.log: build
	MODEL_SPOTS=3n,30n,300n signoff sim signoff/lenif.toml model --corner tt --out $(MODEL_RUNS)/tt

$(MODEL_RUNS)/ss_cold/spec/model/ss_cold/command.log: build
	signoff sim signoff/lenif.toml model --corner ss_cold --out $(MODEL_RUNS)/ss_cold

$(MODEL_RUNS)/ff_hot/spec/model/ff_hot/command.log: build
	signoff sim signoff/lenif.toml model --corner ff_hot --out $(MODEL_RUNS)/ff_hot

# the supply bench at the slow crossing with low R and C, which no locked corner reaches;
# its result is recorded in the README, so this runs by hand after the circuit changes
crossings: build
	signoff sim crossings/lenif_crossings.toml supply --corner ss_low_cold --out build/crossings

# the stock OpenROAD flow into build/flow, then its violations and worst slacks
flow:
	$(PYTHON) benches/flow.py

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
