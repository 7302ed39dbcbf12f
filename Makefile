# upmixer build, benches and checks

BLOCKS   := qgen lobuf iqcore tank coil outbuf bias upmixer
NETLISTS := $(BLOCKS:%=build/netlist/%.spice) build/netlist/qgen_schematic.spice
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_CONFIGS := $(filter-out signoff/upmixer.toml,$(CONFIGS))
XSCHEM   := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
SPEC     ?= build/signoff/upmixer/spec
DRAWN    := $(patsubst layout/%.tcl,%,$(filter-out layout/draw.tcl,$(wildcard layout/*.tcl)))
LAYOUTS  := $(DRAWN:%=build/layout/%.gds)
REDUCED  := build/reduced/lobuf.spice build/reduced/iqcore.spice build/reduced/outbuf.spice
MAGIC    := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all model netlist layout layout-png extract reduced readings core-nets test check review review-lo review-lo-drive review-switch-offset review-tank review-band-edge review-headroom model-vs-transistors crossings datasheet clean

# Netlist, draw, extract, and run the single-sideband bench at tt in both ranges
all: netlist layout reduced
	signoff sim signoff/upmixer.toml ssb --corner tt --samples 0

netlist: $(NETLISTS)

# Netlist one schematic as a subcircuit
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: no .subckt $* in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist: missing symbol in $@"; rm -f $@; exit 1; }

# qgen's schematic under its own name, beside the drawn qgen in the quadrature bench
build/netlist/qgen_schematic.spice: build/netlist/qgen.spice
	sed -e 's/^\.subckt qgen /.subckt qgen_schematic /' $< > $@
	@grep -q '^\.subckt qgen_schematic ' $@ || { echo "netlist: no .subckt qgen in $<"; rm -f $@; exit 1; }

# The top level netlist expands every block below it
build/netlist/upmixer.spice: $(wildcard xschem/*.sch xschem/*.sym)

# Compile the behavioural model
model: build/model/upmixer.osdi

build/model/upmixer.osdi: model/upmixer.va
	@mkdir -p build/model
	openvaf $< -o $@

# Draw every block that has a layout script, in Magic
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@rm -f $@
	$(MAGIC) layout/$*.tcl </dev/null
	@test -s $@ || { echo "layout: magic wrote no $@"; exit 1; }

# Match every drawn block against its schematic and write its extracted netlist
extract: $(DRAWN:%=build/extracted/%.spice)

build/extracted/%.spice: build/layout/%.gds build/netlist/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

# Merge the extracted fingers that the whole-mixer runs may take as one device
reduced: $(REDUCED)

build/reduced/%.spice: build/extracted/%.spice scripts/reduce.tcl
	tclsh scripts/reduce.tcl $< $@

# Wiring capacitance and resistance of the drawn blocks against their budgets
readings: extract
	tclsh scripts/readings.tcl doc/results/readings.txt

# Wiring capacitance of the core's LO and output nets, from the extraction
core-nets: extract
	tclsh scripts/netcap.tcl --dir build/extracted > build/extracted/core_nets.txt
	{ echo "Wiring capacitance of the drawn core's LO and output nets, in fF"; \
	  echo "(make core-nets: scripts/netcap.tcl on build/extracted/iqcore.spice, capacitance only)"; \
	  echo "Each total sums every extracted capacitor that touches the net, coupling included."; \
	  echo "Gate and junction capacitance come from the device models and are not in these figures."; \
	  echo; cat build/extracted/core_nets.txt; } > doc/results/core_nets.txt

# Picture of the drawn core for the documents
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py

test:
	tclsh tests/run.tcl

# Build from source, test, then sign off every configuration. The drawn blocks' configurations
# each keep only a few cores busy, so they run side by side, each into its own log, before the
# whole mixer's.
check: netlist layout reduced model test
	@echo "== signoff/pending"
	@if [ -s signoff/pending ]; then cat signoff/pending; else echo "(nothing pending)"; fi
	@mkdir -p build/check
	@for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		{ signoff run $$config > build/check/$$name.log 2>&1; echo $$? > build/check/$$name.status; } & \
	done; wait
	@status=0; for config in $(BLOCK_CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/check/$$name.log; \
		test "$$(cat build/check/$$name.status)" = 0 || status=1; \
	done; exit $$status
	@echo "== signoff run signoff/upmixer.toml"
	@signoff run signoff/upmixer.toml

# Design review runs outside CI; each writes its result under doc/results
review: review-lo review-lo-drive review-switch-offset review-tank review-band-edge review-headroom

review-lo: extract reduced readings
	tclsh scripts/review_lo.tcl doc/results/lo_drive.txt

review-lo-drive: extract reduced
	tclsh scripts/review_lo_drive.tcl doc/results/lo_drive_sweep.txt

review-switch-offset: netlist
	tclsh scripts/review_switch_offset.tcl doc/results/switch_offset.txt

review-tank: extract reduced
	tclsh scripts/review_tank.tcl doc/results/tank_tuning.txt

review-band-edge: extract reduced
	tclsh scripts/review_band_edge.tcl doc/results/band_edge.txt

review-headroom: netlist readings
	tclsh scripts/review_headroom.tcl doc/results/headroom.txt

# Model and transistors at the band edges, and the tank block against the gain peak
model-vs-transistors: extract reduced model
	tclsh scripts/model_vs_transistors.tcl doc/results/model_vs_transistors.txt

# Datasheet plots and characteristics table from the last sign-off run's values and runs
datasheet:
	tclsh scripts/datasheet.tcl $(SPEC) doc/datasheet

# Block and mixer benches at the crossing corners, outside CI
crossings: netlist layout
	tclsh scripts/crossings.tcl doc/results/crossings.txt

clean:
	rm -rf build
