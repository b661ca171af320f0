# drawn array and switch slices: their .mag files with the device cells, and schematics for LVS

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-slice

layout: build/layout/idac_array.mag build/spice/idac_array.spice layout-slice

# no old .mag in the folder, or Magic would load an old idac_array.mag and draw over it
build/layout/idac_array.mag: layout/idac_array.tcl layout/paint.tcl
	mkdir -p $(@D) && rm -f $(@D)/*.mag
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath $<) < /dev/null > magic.log 2>&1
	@grep -q '^idac_array: ' $(@D)/magic.log && test -s $@ || \
	  { tail -20 $(@D)/magic.log >&2; rm -f $@; exit 1; }
	@grep '^idac_array: ' $(@D)/magic.log

# the SPICE level and its leaves, for LVS and schematic runs
build/spice/idac_array.spice: spice/idac_array.sp build/xschem/idac_unit.spice build/xschem/idac_split.spice
	@mkdir -p $(@D)
	cat $^ > $@

# the slices in a folder of their own, with the bit variants beside idac_slice
SLICE_CELLS := idac_slice idac_slice_bit0 idac_slice_bit1 idac_slice_bit2

layout-slice: build/layout/slice/idac_slice.mag build/spice/idac_slice.spice

build/layout/slice/idac_slice.mag: layout/idac_slice.tcl layout/paint.tcl
	rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && $(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(abspath $<) < /dev/null > magic.log 2>&1
	@for cell in $(SLICE_CELLS); do grep -q "^$$cell: " $(@D)/magic.log && test -s $(@D)/$$cell.mag || \
	  { tail -20 $(@D)/magic.log >&2; rm -f $@; exit 1; }; done
	@grep '^idac_slice' $(@D)/magic.log

build/spice/idac_slice.spice: spice/idac_slice.sp build/xschem/idac_driver.spice build/xschem/idac_tgmux.spice
	@mkdir -p $(@D)
	cat $^ > $@

# layout picture for the datasheet
.PHONY: plot

plot: doc/idac_array_layout.png doc/idac_slice_layout.png

doc/idac_array_layout.png: build/layout/idac_array.mag build/spice/idac_array.spice layout/plot.py
	signoff extract signoff/idac_array.toml idac_array
	klayout -zz -rd cell=idac_array -rd width=1800 -rd height=440 -r layout/plot.py

doc/idac_slice_layout.png: build/layout/slice/idac_slice.mag build/spice/idac_slice.spice layout/plot.py
	signoff extract signoff/idac_slice.toml idac_slice
	klayout -zz -rd cell=idac_slice -rd width=220 -rd height=1500 -r layout/plot.py
