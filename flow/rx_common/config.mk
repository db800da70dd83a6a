export DESIGN_NAME = pitar_rx_common
export DESIGN_NICKNAME = rx_common
export SDC_FILE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))constraint.sdc
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
# Its detailed routing is the longest step of the whole flow, so it gets more threads.
export NUM_CORES ?= 4

include $(dir $(abspath $(lastword $(MAKEFILE_LIST))))../common.mk
