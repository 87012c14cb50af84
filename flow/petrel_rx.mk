export DESIGN_NAME = petrel_rx
export PETREL_SOURCES = petrel_frames.sv petrel_regs.sv petrel_checker.sv petrel_retimer.sv petrel_idle.sv \
    petrel_trainer.sv petrel_rx.sv
export SDC_FILE = $(PETREL_ROOT)/flow/petrel_rx.sdc
export CORE_UTILIZATION = 45

include $(PETREL_ROOT)/flow/common.mk
