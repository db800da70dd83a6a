export DESIGN_NAME = pitar_tx_slice
export DESIGN_NICKNAME = tx_slice
export SDC_FILE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))constraint.sdc
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.5
export NUM_CORES = 1

include $(dir $(abspath $(lastword $(MAKEFILE_LIST))))../common.mk
