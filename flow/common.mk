export PLATFORM = asap7
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PETREL_ROOT)/rtl/,$(PETREL_SOURCES))

# synthesis on the slow libraries; the flow's default is the fast one
export CORNER = WC
export CORNERS = wc bc
export WC_LIB_FILES = $(WC_NLDM_LIB_FILES)
export BC_LIB_FILES = $(BC_NLDM_LIB_FILES)

export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 10

export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# the flow's drop analysis stops on M8 and M9, which have no resistance
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

export SKIP_LAST_GASP = 1
