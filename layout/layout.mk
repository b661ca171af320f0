# drawn array: build/layout/idac_array.mag with its device cells, and its schematic for LVS

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout

layout: build/layout/idac_array.mag build/spice/idac_array.spice

# a fresh folder, or Magic would load an old idac_array.mag and draw over it
build/layout/idac_array.mag: layout/idac_array.tcl
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath $<) < /dev/null > magic.log 2>&1
	@grep -q '^idac_array: ' $(@D)/magic.log && test -s $@ || \
	  { tail -20 $(@D)/magic.log >&2; rm -f $@; exit 1; }
	@grep '^idac_array: ' $(@D)/magic.log

# the SPICE level and its leaves, for LVS and schematic runs
build/spice/idac_array.spice: spice/idac_array.sp build/xschem/idac_unit.spice build/xschem/idac_split.spice
	@mkdir -p $(@D)
	cat $^ > $@

# layout picture for the datasheet
.PHONY: plot

plot: doc/idac_array_layout.png

doc/idac_array_layout.png: build/layout/idac_array.mag build/spice/idac_array.spice layout/plot.py
	signoff extract signoff/idac_array.toml idac_array
	klayout -zz -r layout/plot.py
