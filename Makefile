# keiselect-idac build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all test signoff clean

all: xschem rtl model stimulus layout build/spice/idac_core_probe.sp

include xschem/xschem.mk
include rtl/rtl.mk
include model/model.mk
include tester/tester.mk
include layout/layout.mk
include flow/flow.mk

test: all tester-test model-test signoff

# The drawn array's and slices' configurations run one after the other beside the whole DAC's;
# their logs follow.
signoff: all
	@mkdir -p build
	@{ status=0; \
	  signoff run signoff/idac_array.toml -j 2 > build/signoff_idac_array.log 2>&1 || status=1; \
	  signoff run signoff/idac_slice.toml -j 2 > build/signoff_idac_slice.log 2>&1 || status=1; \
	  exit $$status; } & drawn=$$!; \
	status=0; signoff run signoff/idac.toml || status=1; \
	wait $$drawn || status=1; \
	echo "== signoff/idac_array.toml"; cat build/signoff_idac_array.log; \
	echo "== signoff/idac_slice.toml"; cat build/signoff_idac_slice.log; exit $$status

# whole-DAC stimuli: the ramp loads the order that the selection writes for a committed part
STIMULUS := build/ramp/stimulus.sp build/power/stimulus.sp
TESTER_SOURCES := tester/idac_tester.tcl benches/stimulus.tcl

.PHONY: stimulus
stimulus: $(STIMULUS)

build/ramp/stimulus.sp: tests/cases/tester/part_outliers.meas $(TESTER_SOURCES)
	tclsh benches/stimulus.tcl ramp $< $(@D)

build/power/stimulus.sp: tests/cases/power_codes.txt $(TESTER_SOURCES)
	tclsh benches/stimulus.tcl codes $< $(@D)

# The core with a loop probe between the bias's amplifier output VG and its common-gate
# device's gate CG, for the loop bench: a voltage source in series and a current source into CG.
build/spice/idac_core_probe.sp: spice/idac_core.sp
	@mkdir -p $(@D)
	sed -e 's/^\.subckt idac_core /.subckt idac_core_probe /' \
	  -e 's/^XBIAS IREF VG VG \(.*\)$$/XBIAS IREF VG CG \1\nVZ CG VG DC 0 AC {vinj}\nIZ VSS CG DC 0 AC {iinj}/' $< > $@
	@test "$$(grep -c '^\.subckt idac_core_probe \|^VZ CG VG \|^IZ VSS CG ' $@)" = 3 || \
	  { echo "Makefile: $@ has no loop probe; the bias line in $< changed" >&2; rm -f $@; exit 1; }

# Records outside CI: bias margins at every corner, mismatch sigmas over 20 seeds, crossings,
# settling after power-up
.PHONY: margins mismatch crossings powerup demo ramp

margins: all
	tclsh benches/record.tcl margins doc/bias_margins.md

mismatch: all
	tclsh benches/record.tcl mismatch doc/mismatch.md

crossings: all
	tclsh benches/record.tcl crossings doc/crossings.md

powerup: all
	tclsh benches/record.tcl powerup doc/powerup.md

# first run: the whole DAC at tt with mismatch seed 1 reads its own branches at TEST, the tester
# procedure bins and selects that part, and the same seed loads the order and converts 12 codes.
# signoff sim takes 2 samples at the least, so seed 2 runs beside seed 1 and is not read.
DEMO := build/demo
DEMO_RUN := build/signoff/idac.sim.demo/spec/demo/tt_sample_1

# runs signoff sim on the demo deck, printing the elapsed time while ngspice works
define demo_sim
	@signoff sim signoff/idac.toml demo --corner tt --samples 2 -j 2 > $(DEMO)/$(1).log 2>&1 & run=$$!; \
	seconds=0; while kill -0 $$run 2>/dev/null; do sleep 15; seconds=$$((seconds + 15)); \
	  kill -0 $$run 2>/dev/null && echo "   ngspice running, $$seconds s"; done; \
	wait $$run || { tail -5 $(DEMO)/$(1).log; echo "demo: the $(1) run failed; see $(DEMO)/$(1).log"; exit 1; }
	@cat $(DEMO_RUN)/post.log
endef

demo: all
	@mkdir -p $(DEMO)
	@rm -f $(DEMO)/readings_seed1.meas $(DEMO)/part.ranks $(DEMO)/part.stream
	@echo "== TEST readings of every branch: whole DAC at tt, mismatch seed 1, about 3 minutes"
	@tclsh benches/stimulus.tcl readings - $(DEMO)
	$(call demo_sim,readings)
	@echo "== tester procedure: bin, then 15 units and their ranks, INL and DNL in LSB before (reset order) and after"
	@tclsh tester/select.tcl $(DEMO)/readings_seed1.meas -out $(DEMO)/part || \
	  { echo "demo: the part failed the tester's bins, so no order was loaded"; exit 1; }
	@echo "== the same seed: reset, the 72-bit load of that stream, then 12 codes, about 4 minutes"
	@tclsh benches/stimulus.tcl demo $(DEMO)/readings_seed1.meas $(DEMO)
	$(call demo_sim,codes)
	@grep -q '^state_misses = 0$$' $(DEMO_RUN)/post.log && grep -q '^order_ok = 1$$' $(DEMO_RUN)/post.log || \
	  { echo "demo: the part passed the tester's bins, but the DAC did not convert with its loaded order"; exit 1; }
	@echo "demo: the part passed the tester's bins and the DAC converted all 12 codes in its loaded order, within $$(sed -n 's/^error_max_lsb = //p' $(DEMO_RUN)/post.log) LSB of its own readings"

# whole-DAC ramp at tt, about 21 CPU minutes
ramp: all
	signoff sim signoff/idac.toml ramp --corner tt

clean:
	rm -rf build
