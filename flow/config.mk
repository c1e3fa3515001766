export DESIGN_NAME     = gaybo_cal_fsm
export DESIGN_NICKNAME = gaybo_cal_fsm
export PLATFORM        = sky130hd

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES      = $(FLOW_SOURCE)/../rtl/gaybo_cal_fsm.sv
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Slowest and fastest Liberty around 1.7-1.9 V and -40-85 C, each with its extraction rules.
# The stock flow repairs only the corners that it is given.
SC_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
RCX    = $(PDK_ROOT)/sky130A/libs.tech/openlane
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_RCX_RULES = $(RCX)/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(RCX)/rules.openrcx.sky130A.min.calibre
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5

# CELLS
# Magic's rule deck finds licon.8a in the kit's GDS of these four cells.
export DONT_USE_CELLS = sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__buf_16 \
    sky130_fd_sc_hd__clkdlybuf4s15_1 sky130_fd_sc_hd__clkdlybuf4s18_1

# FLOORPLAN
# about 130 cells; a 60 um die still holds two straps of the stock grid on met4 and met5
export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.55

export NUM_CORES = 1
