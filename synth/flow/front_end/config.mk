# Front-end flow settings

export DESIGN_NAME = front_end
export DESIGN_NICKNAME = front_end
export VERILOG_FILES = rtl/front_end.sv
export SDC_FILE = synth/flow/front_end/constraint.sdc

include synth/flow/common.mk
