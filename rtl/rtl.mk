# selection decoder

PDK_ROOT ?= /opt/pdk
DECODER_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
DECODER_LIBERTY := $(DECODER_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
DECODER_POWER_LIBERTY ?= $(DECODER_LIBERTY)

define DECODER_SYNTHESIS
read_liberty -lib $(DECODER_LIBERTY)
read_slang rtl/idac_decoder.sv
synth -top idac_decoder -flatten
dfflibmap -liberty $(DECODER_LIBERTY)
abc -liberty $(DECODER_LIBERTY)
opt_clean
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge
check -assert -mapped
tee -q -o build/syn/idac_decoder.stat stat -liberty $(DECODER_LIBERTY)
write_verilog -noattr build/syn/idac_decoder.v
endef
export DECODER_SYNTHESIS

.PHONY: rtl decoder-power

rtl: build/rtl/idac_decoder.vvp build/syn/idac_decoder.v

# Icarus build for d_cosim
build/rtl/idac_decoder.vvp: rtl/idac_decoder.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s idac_decoder -o $@ $<

# mapped netlist
build/syn/idac_decoder.v: rtl/idac_decoder.sv
	@mkdir -p $(@D)
	echo "$$DECODER_SYNTHESIS" > build/syn/idac_decoder.ys
	TMPDIR=/tmp yosys -q -l build/syn/idac_decoder.log -s build/syn/idac_decoder.ys
	@awk '$$NF == "cells" { print "idac_decoder cells = " $$1; exit }' build/syn/idac_decoder.stat

decoder-power: build/syn/idac_decoder.v tests/cases/power_codes.txt rtl/decoder_power.tcl
	tclsh rtl/decoder_power.tcl $(DECODER_POWER_LIBERTY)
