# kohl_rail build and check
SHELL := /bin/bash
BUILD := build
XSCHEMRC := xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(LEAVES))

.PHONY: all netlists logic generated layout system test crossings clean
all: netlists logic generated layout

netlists: $(NETLISTS)

# xschem writes each leaf as a subcircuit; parallel runs keep their undo buffer in memory.
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(XSCHEMRC)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< > $(BUILD)/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(BUILD)/netlist/$*.log)"; exit 1; }

# The trim DAC's schematic is typed out by a script; sign-off compares the committed copy with
# a fresh one ([[rebuilt]] in signoff/kohl_rail.toml).
generated: $(BUILD)/generated/trim_dac.sch
$(BUILD)/generated/trim_dac.sch: scripts/gen_trim_dac.py
	@mkdir -p $(@D)
	python3 $< $@

# The search logic, compiled for ngspice's d_cosim (Icarus).
logic: $(BUILD)/logic/kohl_rail_trim.vvp
$(BUILD)/logic/kohl_rail_trim.vvp: rtl/kohl_rail_trim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# The drawn blocks: each Magic script, run in build/layout/, writes CELL.gds there.
DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(patsubst %,$(BUILD)/layout/%.gds,$(DRAWN))
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (see $(BUILD)/layout/$*.log)"; exit 1; }

# The main job: the whole circuit (power-up, trim search, follower) at the typical corner.
system: all
	signoff sim signoff/kohl_rail.toml system --corner tt

# Every configuration in signoff/ (the limits files are included by them), then the open rows.
# signoff exits 0 on SIGNOFF PASS and SIGNOFF OPEN (every failure listed in signoff/pending).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	echo "---- signoff/pending: rows and parts not met or not built yet ----"; cat signoff/pending; \
	exit $$status

# The crossing corners, outside CI: the run's own table, failures too, goes to doc/crossings.md.
# A missed row leaves signoff's status non-zero but still writes the table; a run that wrote
# no table fails here.
CROSSINGS := $(BUILD)/signoff/kohl_rail_crossings
crossings: all
	rm -f $(CROSSINGS)/spec/table.md
	-signoff run signoff/crossings/kohl_rail_crossings.toml
	test -s $(CROSSINGS)/spec/table.md
	{ echo "# kohl_rail at the crossing corners"; echo; \
	  echo "Run: \`make crossings\` (signoff run signoff/crossings/kohl_rail_crossings.toml) on $$(date -u +%Y-%m-%d),"; \
	  echo "commit $$(git rev-parse --short HEAD), schematic netlists. Corners: sf and fs at 1.8 V, 27 C;"; \
	  echo "ss at 85 C, 1.7 V; ff at -40 C, 1.9 V; ff at 85 C, 1.7 V; ss at -40 C, 1.7 V with res and cap low;"; \
	  echo "ff at 85 C, 1.9 V with res and cap high. Each value by corner is in doc/crossings.csv."; echo; \
	  cat $(CROSSINGS)/spec/table.md; } > doc/crossings.md
	cp $(CROSSINGS)/spec/values.csv doc/crossings.csv

clean:
	rm -rf $(BUILD)
