# real-number model, run by the model bench and its tests

MODEL_SOURCES := rtl/idac_decoder.sv model/idac_model.sv model/idac_model_run.sv

.PHONY: model model-records plots

model: build/model/run.vvp

build/model/run.vvp: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s idac_model_run -o $@ $(MODEL_SOURCES)

# Not part of CI: nominal parts at three corners and 200 seeds' selections, about 3 CPU hours.
model-records: all
	tclsh model/records.tcl doc/model_records.md 200

# Datasheet plots from a whole signoff run and the model records (gnuplot, Debian's gnuplot-nox)
LINEARITY_RUNS ?= build/signoff/idac/spec/linearity
MODEL_RUN ?= build/signoff/idac/spec/model/tt_sample_1
SPECTRUM ?= build/records/spectrum_tt.txt

plots:
	tclsh benches/plots.tcl $(LINEARITY_RUNS) $(MODEL_RUN) $(SPECTRUM) doc
