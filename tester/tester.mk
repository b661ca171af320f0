# Tester procedure: tests and synthetic study

TESTER_DIRECTORY := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
TESTER_TOP := $(patsubst %/,%,$(dir $(TESTER_DIRECTORY)))
TCLSH ?= tclsh

.PHONY: tester-test model-test synthetic guard-band

tester-test:
	$(TCLSH) $(TESTER_TOP)/tests/tester/all.tcl

model-test: build/model/run.vvp
	$(TCLSH) $(TESTER_TOP)/tests/tester/all.tcl -testdir $(TESTER_TOP)/tests/model

# Not part of CI: 2,000 selections take about a minute.
synthetic:
	$(TCLSH) $(TESTER_DIRECTORY)/synthetic.tcl $(TESTER_TOP)/doc/synthetic_selection.md

# Not part of CI: each set of 2,000 selections takes about 30 s.
guard-band:
	$(TCLSH) $(TESTER_DIRECTORY)/guard_band.tcl 2000 budget
	$(TCLSH) $(TESTER_DIRECTORY)/guard_band.tcl 2000 record
