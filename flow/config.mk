# ============================================================================
# config.mk           column_ctrl through the stock OpenROAD flow
# ============================================================================

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
SKY130_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = column_ctrl
export DESIGN_NICKNAME = column_ctrl
export PLATFORM        = sky130hd

# The wrapper column_cosim.sv is for d_cosim only
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/rtl/, \
                         timebase.sv exp_regs.sv dual_edge_register.sv column_ctrl.sv)
export SDC_FILE      = $(PROJECT_DIR)/flow/constraints.sdc

# Product parameters, as the defaults
export VERILOG_TOP_PARAMS = N_PIX 8 N_WDR 4 T_CYCLES 2560 SKIP_CYCLES 0 START_EXPONENT 0

# Yosys's own reader stops inside timebase.sv's window_open function
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# Repair at both ends of the range. The kit has no 1.98 V view: ff at
# 1.95 V and -40 C is its fastest, ss at 1.60 V and 100 C its usual slow one
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# The kit's own list of cells whose layouts break its rules (Magic's full
# deck finds licon.8a inside clkdlybuf4s15_1 and a2111oi_0)
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__a21boi_0 sky130_fd_sc_hd__and2_0 \
    sky130_fd_sc_hd__buf_16 sky130_fd_sc_hd__clkdlybuf4s15_1 \
    sky130_fd_sc_hd__clkdlybuf4s18_1 sky130_fd_sc_hd__fa_4 sky130_fd_sc_hd__mux4_4 \
    sky130_fd_sc_hd__o21ai_0 sky130_fd_sc_hd__o311ai_0 sky130_fd_sc_hd__or2_0 \
    sky130_fd_sc_hd__xor3_1 sky130_fd_sc_hd__xor3_2 sky130_fd_sc_hd__xor3_4 \
    sky130_fd_sc_hd__xnor3_1 sky130_fd_sc_hd__xnor3_2 sky130_fd_sc_hd__xnor3_4

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5
