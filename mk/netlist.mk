# pll_core netlist from its xschem schematic

XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# top_is_subckt makes the top level a .subckt whose port order comes from
# circuits/pll_core.sym. The block symbols carry spice_sym_def, so xschem
# writes no body for them and the benches include the real blocks.
build/netlist/pll_core.spice: circuits/pll_core.sch circuits/*.sym
	@test -f "$(XSCHEMRC)" || { echo "xschemrc not found at '$(XSCHEMRC)' (is PDK_ROOT set?)" >&2; exit 1; }
	@mkdir -p build/netlist "$(HOME)/.xschem"
	@rm -f $@
	xschem -n -s -q -x --rcfile "$(XSCHEMRC)" \
	  --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/circuits' \
	  -o build/netlist -N pll_core.spice circuits/pll_core.sch || { rm -f $@; exit 1; }
	@grep -q '^\.subckt pll_core ' $@ || { echo "$@ has no .subckt pll_core" >&2; rm -f $@; exit 1; }
