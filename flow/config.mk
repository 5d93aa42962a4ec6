export PLATFORM = asap7
export DESIGN_NAME = vesband_ctrl

export VERILOG_FILES = $(addprefix $(VESBAND_ROOT)/rtl/,vesband_ctrl.sv vesband_search.sv vesband_lock.sv vesband_regs.sv vesband_duty.sv)
export VERILOG_INCLUDE_DIRS = $(VESBAND_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(VESBAND_ROOT)/flow/vesband_ctrl.sdc

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 5

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
