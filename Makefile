# Quoshift build
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export TMPDIR ?= /tmp
CORNER ?= tt
CORNERS := tt ss_m40 ff_125
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := ota cmfb capnet input_switch clock_boost comparator cmrs_source bias
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIG := signoff/quoshift.toml

.PHONY: all netlists sim check-corner unit test signoff trim residue

all: netlists cosim control-gates

netlists: $(NETLISTS)

# netlist one leaf cell
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line" >&2; rm -f $@; exit 1; }

check-corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown corner '$(CORNER)': choose one of $(CORNERS)" >&2; exit 2;; esac

# whole stage at one corner: trim, then the nine inputs
sim: check-corner all
	signoff sim $(CONFIG) residue --corner $(CORNER)

# shift against the summed trim code at 27 C and 1.2 V, tt (JOBS runs at once)
trim: all
	signoff sim benches/sweeps.toml trim_sweep --corner tt

# residue transfer over 41 inputs after trim, tt unless CORNER is given
residue: check-corner all
	signoff sim benches/sweeps.toml residue_sweep --corner $(CORNER)

# own measurement tests
unit:
	tclsh tests/run_tests.tcl

# every row at every corner
signoff: all
	signoff run $(CONFIG)

test: all unit logic reset-test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# block rules
-include $(wildcard mk/*.mk)
