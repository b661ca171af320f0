# selection decoder in the stock OpenROAD flow

DECODER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
DECODER_ROOT := $(abspath $(DECODER_FLOW)/..)
DECODER_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = idac_decoder
export PLATFORM = ihp-sg13g2

# design
export VERILOG_FILES = $(DECODER_ROOT)/rtl/idac_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DECODER_FLOW)/idac_decoder.sdc

# corners, from the kit's Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(DECODER_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(DECODER_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(DECODER_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
# Core edges lie on the 0.48 um site and 3.78 um row grid; the power ring needs the 20 um margin.
export DIE_AREA = 0 0 170.4 170.1
export CORE_AREA = 20.16 22.68 150.24 147.42
export MAKE_TRACKS = $(DECODER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(DECODER_FLOW)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock tree too: at 100 um between buffers the rank
# clock's root buffer drove 16 leaf buffers.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# repair
# Hold is repaired 0.1 ns past zero, for the corner timing's wider RC spread.
export HOLD_SLACK_MARGIN = 0.1

# route
# Decap cells break the kit's rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
