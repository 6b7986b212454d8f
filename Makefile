# kohl_rail build and check
SHELL := /bin/bash
BUILD := build
XSCHEMRC := xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(patsubst %,$(BUILD)/netlist/%.spice,$(LEAVES))

.PHONY: all netlists logic generated layout system unit test flow crossings powerup datasheet clean
all: netlists logic generated layout

netlists: $(NETLISTS)

# xschem writes each leaf as a subcircuit; parallel runs keep their undo buffer in memory.
$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(XSCHEMRC)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< > $(BUILD)/netlist/$*.log 2>&1
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see $(BUILD)/netlist/$*.log)"; exit 1; }

# The trim DAC's and dividers' schematics are typed out by a script; sign-off compares the committed copies
# with fresh ones ([[rebuilt]] in signoff/kohl_rail.toml).
generated: $(BUILD)/generated/trim_dac.sch
$(BUILD)/generated/trim_dac.sch: scripts/gen_trim_dac.py
	@mkdir -p $(@D)
	python3 $< $(@D)

# The search logic, compiled for ngspice's d_cosim (Icarus) inside its simulation wrapper.
logic: $(BUILD)/logic/kohl_rail_trim.vvp
$(BUILD)/logic/kohl_rail_trim.vvp: sim/kohl_rail_trim_cosim.sv rtl/kohl_rail_trim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s kohl_rail_trim_cosim -o $@ $^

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

# The project's own measurement code: the model fit, the flow's report reader, the plot readers.
unit:
	python3 -m unittest discover -s tests -v

# Every configuration in signoff/ (the limits files are included by them), then the open rows.
# signoff exits 0 on SIGNOFF PASS and SIGNOFF OPEN (every failure listed in signoff/pending).
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all unit
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; done; \
	echo "---- signoff/pending: rows and parts not met or not built yet ----"; cat signoff/pending; \
	exit $$status

# The search logic through the kit's stock OpenROAD flow to a routed block, outside sign-off.
flow:
	flow/run_flow.sh route $(BUILD)/flow

# Run one configuration outside CI and keep its table, failures too, as doc/NAME.md and .csv: a
# missed row ends signoff with status 1 and still writes the table; any other status, or a run
# that wrote no table, fails here. $(1): the configuration, $(2): its run folder, $(3): NAME, $(4):
# the heading's variable.
define run_table
	rm -f $(2)/spec/table.md
	signoff run $(1) || [ $$? -eq 1 ]
	test -s $(2)/spec/table.md
	{ $($(4)) echo; cat $(2)/spec/table.md; } > doc/$(3).md
	cp $(2)/spec/values.csv doc/$(3).csv
endef

# The crossing corners.
CROSSINGS := $(BUILD)/signoff/kohl_rail_crossings
CROSSINGS_HEADING = echo "\# kohl_rail at the crossing corners"; echo; \
  echo "Run: \`make crossings\` (signoff run signoff/crossings/kohl_rail_crossings.toml) on $$(date -u +%Y-%m-%d),"; \
  echo "commit $$(git rev-parse --short HEAD), schematic netlists. Corners: sf and fs at 1.8 V, 27 C;"; \
  echo "ss at 85 C, 1.7 V; ff at -40 C, 1.9 V; ff at 85 C, 1.7 V; ss at -40 C, 1.7 V with res and cap low;"; \
  echo "ff at 85 C, 1.9 V with res and cap high. Each value by corner is in doc/crossings.csv.";
crossings: all
	$(call run_table,signoff/crossings/kohl_rail_crossings.toml,$(CROSSINGS),crossings,CROSSINGS_HEADING)

# The power-up trim at each supply ramp and clock phase: VDD from 0 in 1, 10 and 100 us, RST_N 20 us
# after VDD reaches 95% and either 200 ns before a CLK fall (the earliest decisions) or 2 ns after a
# CLK rise (as flow/constraint.sdc launches it), 8 samples at each corner.
POWERUP := $(BUILD)/signoff/kohl_rail_powerup
POWERUP_HEADING = echo "\# kohl_rail: the trim after a power-up, at each ramp and clock phase"; echo; \
  echo "Run: \`make powerup\` (signoff run signoff/powerup/kohl_rail_powerup.toml) on $$(date -u +%Y-%m-%d),"; \
  echo "commit $$(git rev-parse --short HEAD), input_pairs, summing_stage and floating_sources extracted,"; \
  echo "the other blocks from their schematics, 8 samples a corner. tramp is VDD's ramp from 0, lead the"; \
  echo "time from RST_N's rise to the next CLK fall. Each value by run is in doc/powerup.csv.";
powerup: all
	$(call run_table,signoff/powerup/kohl_rail_powerup.toml,$(POWERUP),powerup,POWERUP_HEADING)

# The datasheet's curves, outside CI: fresh runs of the plotting decks (benches/datasheet/), the
# drift bench, and the trim and sweep benches' mismatch samples, collected in build/datasheet/ and
# drawn as doc/datasheet_*.png; the error budget's noise estimate goes to
# build/datasheet/noise_CORNER.txt. The trim and sweep runs take 64 mismatch samples, where CI's
# rows take 16 and 8, to give the distributions enough samples. A sample beyond a row's limit makes
# signoff exit 1, yet it belongs in the distribution, so their status is ignored. Their old runs are
# removed first, and the copies and the plot script fail on any missing run.
# The plots need matplotlib (python3 -m pip install matplotlib).
DATASHEET := signoff/datasheet/kohl_rail_datasheet.toml
DS := $(BUILD)/datasheet
DS_RUNS := $(BUILD)/signoff/kohl_rail_datasheet
DS_CURVES := gain_phase follower_error step supply_cm
DS_CORNERS := tt ss_cold ff_hot
DS_SAMPLES := 64
# the cell headings of a run's cells.spice, which name the extracted blocks
DS_CELLS := grep -E '^\* (The cells of bench \w+|\w+(, extracted by Magic)?)$$'

datasheet: all
	rm -rf $(DS) && mkdir -p $(DS)/trim $(DS)/drift $(DS)/sweep
	signoff sim $(DATASHEET) $(DS_CURVES) --corner tt,ss_cold,ff_hot -j 2 --out $(DS_RUNS).curves
	signoff sim $(DATASHEET) search --corner tt -j 2 --out $(DS_RUNS).search
	signoff sim $(DATASHEET) noise --corner tt,ss_cold,ff_hot -j 2 --out $(DS_RUNS).noise
	set -e; for c in $(DS_CORNERS); do \
	  grep -E '^(en_1k_nv|en_100k_nv|decision_noise_uv) = ' $(DS_RUNS).noise/spec/noise/$$c/run.log \
	    > $(DS)/noise_$$c.txt; test $$(wc -l < $(DS)/noise_$$c.txt) -eq 3; done
	signoff sim signoff/kohl_rail.toml drift --corner tt -j 2 --out $(DS_RUNS).drift
	rm -rf $(DS_RUNS).trim $(DS_RUNS).sweep
	-signoff sim signoff/kohl_rail.toml trim --corner tt,ss_cold,ff_hot --samples $(DS_SAMPLES) -j 2 --out $(DS_RUNS).trim
	-signoff sim signoff/kohl_rail.toml sweep --corner tt --samples $(DS_SAMPLES) -j 2 --out $(DS_RUNS).sweep
	set -e; for b in $(DS_CURVES); do for c in $(DS_CORNERS); do \
	  cp $(DS_RUNS).curves/spec/$$b/$$c/$$b.dat $(DS)/$${b}_$$c.dat; \
	  $(DS_CELLS) $(DS_RUNS).curves/spec/$$b/$$c/cells.spice > $(DS)/$${b}_$$c.cells; done; done
	cp $(DS_RUNS).search/spec/search/tt/search.dat $(DS)/search_tt.dat
	$(DS_CELLS) $(DS_RUNS).search/spec/search/tt/cells.spice > $(DS)/search_tt.cells
	set -e; for d in $(DS_RUNS).drift/spec/drift/*/; do n=$$(basename $$d); \
	  cp $$d/offset_cm.txt $(DS)/drift/$$n.txt; $(DS_CELLS) $$d/cells.spice > $(DS)/drift/$$n.cells; done
	cp $(DS_RUNS).trim/spec/values.csv $(DS)/trim/values.csv
	set -e; for d in $(DS_RUNS).trim/spec/trim/*/; do n=$$(basename $$d); \
	  cp $$d/run.log $(DS)/trim/$$n.log; $(DS_CELLS) $$d/cells.spice > $(DS)/trim/$$n.cells; done
	set -e; for d in $(DS_RUNS).sweep/spec/sweep/*/; do n=$$(basename $$d); \
	  cp $$d/sweep_full.txt $(DS)/sweep/$${n}_full.txt; cp $$d/sweep_single.txt $(DS)/sweep/$${n}_single.txt; \
	  cp $$d/run.log $(DS)/sweep/$$n.log; $(DS_CELLS) $$d/cells.spice > $(DS)/sweep/$$n.cells; done
	python3 scripts/plot_datasheet.py $(DS) doc --trim-samples $(DS_SAMPLES) --sweep-samples $(DS_SAMPLES)

clean:
	rm -rf $(BUILD)
