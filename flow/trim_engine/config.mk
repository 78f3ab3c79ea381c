export DESIGN_NAME = trim_engine
export DESIGN_NICKNAME = trim_engine

DESIGN_DIR := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES = $(DESIGN_DIR)../../rtl/trim_engine.sv
include $(DESIGN_DIR)../common.mk
