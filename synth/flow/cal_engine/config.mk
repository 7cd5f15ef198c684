# Calibration-engine flow settings

export DESIGN_NAME = cal_engine
export DESIGN_NICKNAME = cal_engine
export VERILOG_FILES = rtl/cal_engine.sv
export SDC_FILE = synth/flow/cal_engine/constraint.sdc

include synth/flow/common.mk
