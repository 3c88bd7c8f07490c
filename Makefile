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

.PHONY: all netlists sim check-corner unit test signoff trim residue crossings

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
sim: check-corner all core-layout
	signoff sim $(CONFIG) residue --corner $(CORNER)

# shift against the summed trim code at 27 C and 1.2 V, tt (JOBS runs at once)
trim: all core-layout
	signoff sim benches/sweeps.toml trim_sweep --corner tt

# residue transfer over 41 inputs after trim, tt unless CORNER is given
residue: check-corner all core-layout
	signoff sim benches/sweeps.toml residue_sweep --corner $(CORNER)

# each block's shortest bench at the crossed corners, JOBS at once
# ota_loop is left out of the default list while the OTA changes. Run it alone
# with `make crossings CROSSED_BENCHES=ota_loop`. Each run gets a folder of its
# own, because signoff empties its output folder when it starts.
CROSSED := ff_125_low ss_m40_bcs ff_125_wcs
SKEWED := sf_27 fs_27
CROSSED_BENCHES ?= bias boost drivers input_switch switch_ron shift_source source_drift core_step comparator
SKEWED_BENCHES := $(filter comparator ota_loop,$(CROSSED_BENCHES))
crossings: all core-layout
	@mkdir -p build/crossings
	@{ for corner in $(CROSSED); do for bench in $(CROSSED_BENCHES); do echo $$bench $$corner; done; done; \
	   for corner in $(SKEWED); do for bench in $(SKEWED_BENCHES); do echo $$bench $$corner; done; done; } | \
	 xargs -P $(or $(JOBS),2) -n 2 sh -c 'signoff sim -j 1 --samples 0 --out build/crossings/$$0.$$1 \
	   benches/crossings.toml $$0 --corner $$1 > build/crossings/$$0.$$1.log 2>&1 \
	   && echo "done $$0 at $$1" || echo "FAILED $$0 at $$1 (build/crossings/$$0.$$1.log)"'

# own measurement tests
unit:
	tclsh tests/run_tests.tcl

# every row at every corner
signoff: all core-layout
	signoff run $(CONFIG)

test: all unit logic reset-test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# block rules
-include $(wildcard mk/*.mk)
