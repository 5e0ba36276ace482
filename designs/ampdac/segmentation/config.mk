# OpenROAD-flow-scripts configuration of the study's decoder, synthesis only; BITS from make
export DESIGN_NAME     = thermometer_decoder
export DESIGN_NICKNAME = thermometer_decoder_$(BITS)
export PLATFORM        = ihp-sg13g2

STUDY_FLOW := $(dir $(DESIGN_CONFIG))
export VERILOG_FILES      = $(STUDY_FLOW)thermometer_decoder.v
export VERILOG_TOP_PARAMS = BITS $(BITS)
export SDC_FILE           = $(STUDY_FLOW)thermometer_decoder.sdc
export ABC_CLOCK_PERIOD_IN_PS = 25000
