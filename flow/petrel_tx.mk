export DESIGN_NAME = petrel_tx
export PETREL_SOURCES = petrel_frames.sv petrel_regs.sv petrel_tx.sv
export SDC_FILE = $(PETREL_ROOT)/flow/petrel_tx.sdc
export CORE_UTILIZATION = 45

include $(PETREL_ROOT)/flow/common.mk
