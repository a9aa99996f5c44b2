# Alcren build

CELLS := alcren_startup alcren_core alcren_ota alcren_output alcren_trim
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/alcren.toml
CORNER ?= tt

export PDK := ihp-sg13g2

.PHONY: all netlists probe schematics run test signoff faults plots crossings drift-mismatch clean

all: netlists probe

netlists: $(NETLISTS)

probe: build/probe/alcren_probed.spice

# Derive the stability bench's top level with Tian's probe at NG
build/probe/alcren_probed.spice: spice/alcren.spice build/netlist/alcren_ota.spice scripts/probe_top.tcl
	@mkdir -p build/probe
	tclsh scripts/probe_top.tcl -cell build/netlist/alcren_ota.spice spice/alcren.spice $@

# Netlist one leaf; xschem wants its own folder under HOME and a memory undo buffer
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set netlist_dir $(CURDIR)/build/netlist; set undo_type memory' $<
	@test -s $@

# Retype the leaf schematics from their device tables
schematics:
	tclsh scripts/schematics.tcl xschem

# Run the reference once at one corner and print VREF and IDD
run: all
	signoff sim $(CONFIG) function --corner $(CORNER)

test: all
	tclsh tests/all.tcl
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || exit 1; \
	done
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Run one bench at one corner
bench-%: all
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Run each block's shortest bench once at the crossings of the ranges (not CI)
crossings: all
	signoff run crossings/alcren_crossings.toml

# Drift of 30 mismatch samples at tt and 3.3 V, each trimmed first (not CI)
drift-mismatch: all
	signoff sim $(CONFIG) drift --corner tt --samples 30 --at vdd=3.3

# Draw the PNGs in doc/plots from their benches (needs gnuplot)
plots: all
	tclsh scripts/plots.tcl $(CONFIG)

clean:
	rm -rf build
