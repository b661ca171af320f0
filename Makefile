# keiselect-idac build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all test signoff clean

all: xschem rtl model stimulus layout

include xschem/xschem.mk
include rtl/rtl.mk
include model/model.mk
include tester/tester.mk
include layout/layout.mk
include flow/flow.mk

test: all tester-test model-test signoff

# The drawn array's configuration runs beside the whole DAC's; its log follows.
signoff: all
	@mkdir -p build
	@signoff run signoff/idac_array.toml -j 2 > build/signoff_idac_array.log 2>&1 & array=$$!; \
	status=0; signoff run signoff/idac.toml || status=1; \
	wait $$array || status=1; \
	echo "== signoff/idac_array.toml"; cat build/signoff_idac_array.log; exit $$status

# whole-DAC stimuli: the ramp loads the order that the selection writes for a committed part
STIMULUS := build/ramp/stimulus.sp build/power/stimulus.sp
TESTER_SOURCES := tester/idac_tester.tcl benches/stimulus.tcl

.PHONY: stimulus
stimulus: $(STIMULUS)

build/ramp/stimulus.sp: tests/cases/tester/part_outliers.meas $(TESTER_SOURCES)
	tclsh benches/stimulus.tcl ramp $< $(@D)

build/power/stimulus.sp: tests/cases/power_codes.txt $(TESTER_SOURCES)
	tclsh benches/stimulus.tcl codes $< $(@D)

# Records outside CI: bias margins at every corner, mismatch sigmas over 20 seeds, crossings
.PHONY: margins mismatch crossings demo ramp

margins: all
	tclsh benches/record.tcl margins doc/bias_margins.md

mismatch: all
	tclsh benches/record.tcl mismatch doc/mismatch.md

crossings: all
	tclsh benches/record.tcl crossings doc/crossings.md

# first run: one synthetic part through the tester procedure, then its order in the whole DAC
DEMO := build/demo

demo: all
	@echo "== TEST readings of a synthetic part"
	@mkdir -p $(DEMO)
	tclsh benches/demo_part.tcl $(DEMO)/part.meas
	@echo "== selection of 15 units and their ranks, INL and DNL in LSB before (reset order) and after"
	tclsh tester/select.tcl $(DEMO)/part.meas -out $(DEMO)/part
	@echo "== stimulus: reset, the 72-bit load of that stream, then 12 codes"
	tclsh benches/stimulus.tcl demo $(DEMO)/part.meas $(DEMO)
	@echo "== whole DAC at tt, decoder co-simulated, about 4 CPU minutes"
	signoff sim signoff/idac.toml demo --corner tt
	@cat build/signoff/idac.sim.demo/spec/demo/tt/post.log

# whole-DAC ramp at tt, about 21 CPU minutes
ramp: all
	signoff sim signoff/idac.toml ramp --corner tt

clean:
	rm -rf build
