# Alcren build

# The IHP SG13G2 kit lies under PDK_ROOT, as scripts/install.sh assumes
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

CELLS := alcren_filter alcren_startup alcren_core alcren_ota alcren_output alcren_trim
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := $(patsubst layout/%.tcl,build/gds/%.gds,$(wildcard $(CELLS:%=layout/%.tcl) layout/alcren.tcl))
CONFIG := signoff/alcren.toml
CORNER ?= tt

export PDK := ihp-sg13g2

.PHONY: all netlists layouts schematics run test model-test signoff faults plots layout-plot crossings drift-mismatch trim-300 nodes clean

all: netlists layouts

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

# Stop with a message before xschem or Magic when the kit is not there
.PHONY: kit
kit:
	@test -d $(PDK_ROOT)/ihp-sg13g2 || { \
	    echo "make: no IHP SG13G2 kit under PDK_ROOT ($(PDK_ROOT)); set PDK_ROOT to the folder that holds ihp-sg13g2" >&2; exit 1; }

$(NETLISTS) $(LAYOUTS): | kit

# Draw one cell in Magic from its script; the script writes build/gds/CELL.gds
build/gds/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/gds/$*.log 2>&1 \
	    || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/$*.log; echo "layout: $< wrote no $@"; exit 1; }

# The top is drawn from the leaves' layouts
build/gds/alcren.gds: $(CELLS:%=build/gds/%.gds)

# The top's schematic for LVS: the top level and every leaf netlist
build/netlist/alcren_top.spice: spice/alcren.spice $(NETLISTS)
	cat $^ > $@

netlists: build/netlist/alcren_top.spice

# Netlist one leaf; xschem wants its own folder under HOME and a memory undo buffer
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set netlist_dir $(CURDIR)/build/netlist; set undo_type memory' $<
	@test -s $@

# Retype the output branch schematic and symbol from its device table
schematics:
	tclsh scripts/schematics.tcl xschem

# Run the reference once at one corner and print VREF and IDD
# The run's own configuration judges only the every-corner VREF window, as
# the sign-off's rows limited to tt would fail at any other corner.
run: all
	signoff sim tables/alcren_run.toml function --corner $(CORNER)

test: all
	tclsh tests/all.tcl
	$(MAKE) model-test
	$(MAKE) rules
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Check the top for LU.b and the wide-metal spacing rules in Magic
# Both scripts run, each logging to build/gds/rule_NAME.log, and the target
# fails if either found a violation or could not measure.
.PHONY: rules
rules: build/gds/alcren.gds
	@failed=0; \
	for rule in latchup wide_metal; do \
	    RULES_GDS=$< RULES_CELL=alcren magic -dnull -noconsole -rcfile $(MAGICRC) \
	        layout/rule_$$rule.tcl < /dev/null > build/gds/rule_$$rule.log 2>&1 || failed=1; \
	    grep "^$$rule: " build/gds/rule_$$rule.log || tail -20 build/gds/rule_$$rule.log; \
	done; \
	exit $$failed

# Check the real-number model against its known answers in Icarus
model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/alcren_tb.vvp model/alcren.sv model/alcren_tb.sv
	vvp -n build/model/alcren_tb.vvp

# Fit the model at the four corners into tables/alcren_model_corners.sv (not CI)
.PHONY: model-corners
model-corners: all
	tclsh scripts/model_corners.tcl $(CONFIG) tables/alcren_model_corners.sv

# Run one bench at one corner
bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Run each block's shortest bench once at the crossings of the ranges (not CI)
crossings: all
	signoff run crossings/alcren_crossings.toml

# Drift of 30 mismatch samples at tt and 3.3 V, each trimmed first (not CI)
drift-mismatch: all
	signoff sim $(CONFIG) drift --corner tt --samples 30 --at vdd=3.3

# Trim search on 300 mismatch samples at tt, 27 C and 3.3 V (not CI)
trim-300: all
	signoff sim $(CONFIG) trim --corner tt --samples 300 --at temp=27 --at vdd=3.3

# Node table of the loop on the schematic at the four corners (not CI)
nodes: all
	for corner in tt ss_cold ff_hot ss_hot_bcs; do \
	    signoff sim tables/alcren_tables.toml nodes --corner $$corner || exit 1; \
	done

# Draw the PNGs in doc/plots from their benches, the codes bench from the
# plot configuration (needs gnuplot; not CI)
plots: all
	tclsh scripts/plots.tcl $(CONFIG) tables/alcren_plots.toml

# Draw doc/plots/layout_top.png from the top's GDS (needs KLayout's Python module)
layout-plot: build/gds/alcren.gds
	tclsh scripts/layout_plot.tcl build/gds/alcren.gds doc/plots/layout_top.png

clean:
	rm -rf build
