# xschem leaf cells: build/xschem/<cell>.spice, one .subckt per schematic

PDK_ROOT ?= /opt/pdk
XSCHEM ?= xschem
XSCHEM_PDK := ihp-sg13g2
XSCHEM_RC := $(PDK_ROOT)/$(XSCHEM_PDK)/libs.tech/xschem/xschemrc
XSCHEM_CELLS := idac_unit idac_split idac_bias idac_driver idac_tgmux idac_clkbuf
XSCHEM_NETLISTS := $(XSCHEM_CELLS:%=build/xschem/%.spice)
# private HOME: xschem exits 1 without a writable $HOME/.xschem
XSCHEM_HOME := $(abspath build/xschem/.home)
# undo_type memory: parallel runs with disk undo sometimes exit 1
# top_is_subckt: write the cell as .subckt, ports in symbol pin order
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1; set lvs_netlist 0; \
  append XSCHEM_LIBRARY_PATH :$(abspath xschem)

.PHONY: xschem

xschem: $(XSCHEM_NETLISTS)

$(XSCHEM_NETLISTS): build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@rm -f $@
	HOME=$(XSCHEM_HOME) PDK_ROOT=$(PDK_ROOT) PDK=$(XSCHEM_PDK) \
	  $(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) --tcl '$(XSCHEM_TCL)' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || \
	  { echo "xschem.mk: $@ not written as .subckt $*" >&2; rm -f $@; exit 1; }
	@# Under top_is_subckt xschem leaves the symbol's parameters off the .subckt line:
	@# copy the template's defaults (all but name) onto it.
	@parameters=$$(sed -n 's/^template="name=[^ "]*\(.*\)"$$/\1/p' xschem/$*.sym); \
	if [ -n "$$parameters" ]; then sed -i "s/^\.subckt $* .*/&$$parameters/" $@; fi
