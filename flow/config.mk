# ==============================================================
# config.mk   Stock-flow settings of the sequencer
# ==============================================================

SOURCE_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KIT_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# --------------------------------------------------------------
# Design
# --------------------------------------------------------------

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SOURCE_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(SOURCE_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# --------------------------------------------------------------
# Timing corners
# --------------------------------------------------------------

# At 1.60 V the kit's ss cells are slower at -40 C than at 100 C, so the
# cold library is the slow corner.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Flops with an asynchronous set take 1.2 to 1.4 ns from clock to Q at the
# slow corner, twice a reset flop's, so registers that reset to 1 are
# mapped to reset flops with inverters.
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 \
                         sky130_fd_sc_hd__dfstp_4 sky130_fd_sc_hd__dfsbp_1 \
                         sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 \
                         sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# Synthesis maps against the slow library, where setup binds. The
# platform's own list, which holds only the typical library, is overridden.
override export LIB_FILES = $(SLOW_LIB_FILES)

export HOLD_SLACK_MARGIN = 0.1


# --------------------------------------------------------------
# Floorplan
# --------------------------------------------------------------

export CORE_UTILIZATION = 40
