# rumtrimref build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD := build
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))
COSIM := $(BUILD)/cosim/sar_trim_cosim.so

.PHONY: all netlists cosim layout merged clean

all: netlists cosim layout merged

netlists: $(NETLISTS)

# Netlist one leaf cell as a subcircuit
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(dir $@) $(BUILD)/xschem-home/.xschem
	HOME=$(abspath $(BUILD)/xschem-home) xschem -n -s -q -x --rcfile xschem/xschemrc \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(dir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

LAYOUTS := $(addprefix $(BUILD)/layout/,$(addsuffix .gds,$(basename $(notdir $(wildcard layout/*.tcl)))))
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc $< </dev/null
	@test -f $@ || { echo "layout script wrote no $@"; exit 1; }

# Extract the trim stage with its parallel fingers merged
MERGED := $(BUILD)/merged/ptat_trim_stage.spice
merged: $(MERGED)

$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice scripts/extract_merged.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && CELL=$* GDS=$(abspath $<) SCHEMATIC=$(abspath $(BUILD)/xschem/$*.spice) NETLIST=$(notdir $@) \
	  magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(abspath scripts/extract_merged.tcl) </dev/null > $*.log 2>&1
	@# Rename Magic's generated nets (a_X_Y#), because no node set can name a '#' and the
	@# mismatch operating points of the model bench then fell back to gmin stepping
	sed -i 's/#/_n/g' $@
	python3 scripts/sort_capacitances.py $@
	@grep -q '^\.subckt $* vdd' $@ || { echo "merged extraction of $* has no subcircuit with ports, see $(dir $@)$*.log"; exit 1; }

clean:
	rm -rf $(BUILD)

cosim: $(COSIM)

# Build the SAR as a d_cosim library with Verilator
$(COSIM): rtl/sar_trim.sv rtl/sar_trim_cosim.v
	@mkdir -p $(dir $@)
	cp rtl/sar_trim.sv rtl/sar_trim_cosim.v $(dir $@)
	cd $(dir $@) && ngspice vlnggen sar_trim_cosim.v sar_trim.sv
	@test -f $@ || { echo "vlnggen wrote no $@"; exit 1; }

.PHONY: setup test trim
setup:
	bash scripts/setup.sh

test: setup
	python3 -m pytest -q tests

# Run the typical trim search and print the code and trimmed VREF
trim: setup
	$(MAKE) all
	signoff sim signoff/rumtrimref.toml search --corner tt --samples 0

# Draw a small picture of every layout into doc/
.PHONY: layout-png
layout-png: layout
	@for cell in $(basename $(notdir $(LAYOUTS))); do \
	  KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd cell=$$cell -r scripts/layout_png.py || exit 1; \
	done

# Draw each leaf sheet into doc/sheet_CELL.png (needs rsvg-convert, Debian's librsvg2-bin)
.PHONY: sheet-pngs
sheet-pngs:
	python3 scripts/sheet_pngs.py

# Draw the datasheet curves into doc/ from a full signoff run (PLOT_OPTIONS=--sim takes the
# folders of signoff sim instead)
.PHONY: datasheet-plots
datasheet-plots:
	python3 -m pip install -q matplotlib
	python3 scripts/datasheet_plots.py $(PLOT_OPTIONS)
