# keiselect-idac build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all test signoff clean

all: xschem rtl stimulus layout

include xschem/xschem.mk
include rtl/rtl.mk
include tester/tester.mk
include layout/layout.mk
include flow/flow.mk

test: all tester-test signoff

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
.PHONY: margins mismatch crossings demo

margins: all
	tclsh benches/record.tcl margins doc/bias_margins.md

mismatch: all
	tclsh benches/record.tcl mismatch doc/mismatch.md

crossings: all
	tclsh benches/record.tcl crossings doc/crossings.md

# main job: the typical-corner ramp, then selection on 20 simulated parts
demo: all
	signoff sim signoff/idac.toml ramp --corner tt
	signoff sim signoff/idac.toml linearity --corner tt

clean:
	rm -rf build
