# Drawn MDAC core: layout, DRC, LVS, extraction and the core's own loop row
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CORE_GDS := build/layout/mdac_core.gds
PYTHON_EXE ?= python3
# cores for the sign-off run (empty: signoff's default)
CORE_JOBS ?=

.PHONY: core core-layout core-picture

core-layout: $(CORE_GDS)

# Magic reads any .mag left in its folder before drawing, so the folder starts empty
$(CORE_GDS): layout/mdac_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/mdac_core.tcl </dev/null > draw.log 2>&1 || true
	@grep -q "^mdac_core: .* 0 clashes" build/layout/draw.log && test -f $@ \
	  || { grep -i "error\|clash" build/layout/draw.log >&2; echo "the core layout was not drawn" >&2; rm -f $@; exit 1; }
	@grep "^mdac_core:" build/layout/draw.log

# The core's schematic for LVS: the estimated wire loads stand for wiring that the
# drawn core has, so they are left out
build/netlist/mdac_core_drawn.spice: spice/mdac_core.spice
	@mkdir -p build/netlist
	grep -v -i "^x.* cparasitic " $< > $@

core: netlists build/netlist/mdac_core_drawn.spice $(CORE_GDS)
	signoff run $(CORE_JOBS:%=-j %) signoff/mdac_core.toml

# layout picture for the documents
core-picture: doc/mdac_core.png

doc/mdac_core.png: $(CORE_GDS) scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $(CORE_GDS) mdac_core $@ 900

# CI signs off every configuration in signoff/, the drawn core's included
test: core
