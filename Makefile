# keiselect-idac build

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all test signoff clean

all: xschem rtl

include xschem/xschem.mk
include rtl/rtl.mk
include tester/tester.mk

test: all tester-test
	signoff run signoff/idac.toml

signoff: all
	signoff run signoff/idac.toml

clean:
	rm -rf build
