export DESIGN_NAME = pitar_rx_common
export DESIGN_NICKNAME = rx_common
export SDC_FILE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))constraint.sdc
export CORE_UTILIZATION = 40
# At 0.45 the detailed router's first pass leaves a quarter fewer Metal2 shorts than at 0.6.
export PLACE_DENSITY = 0.45
# Its detailed routing is the longest step of the four blocks. On two threads the block took
# 24.8 CPU minutes in 13.4 of wall time beside the other three blocks, against 25.3 in 25.3 on
# one thread alone, so the second thread shortens CI at almost no CPU cost. Four threads cost
# more: 44 CPU minutes in 14.2 before the register chain.
export NUM_CORES ?= 2

include $(dir $(abspath $(lastword $(MAKEFILE_LIST))))../common.mk
