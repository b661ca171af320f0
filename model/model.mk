# real-number model, run by the model bench and its tests

MODEL_SOURCES := rtl/idac_decoder.sv model/idac_model.sv model/idac_model_run.sv

.PHONY: model model-records

model: build/model/run.vvp

build/model/run.vvp: $(MODEL_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s idac_model_run -o $@ $(MODEL_SOURCES)

# Not part of CI: nominal parts at three corners and 200 seeds' selections, about 3 CPU hours.
model-records: all
	tclsh model/records.tcl doc/model_records.md 200
