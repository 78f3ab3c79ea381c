export DESIGN_NAME = sinc3
export DESIGN_NICKNAME = sinc3

DESIGN_DIR := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES = $(DESIGN_DIR)../../rtl/sinc3.sv
include $(DESIGN_DIR)../common.mk
