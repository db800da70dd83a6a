export DESIGN_NAME = pitar_rx_common
export DESIGN_NICKNAME = rx_common
export SDC_FILE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))constraint.sdc
export CORE_UTILIZATION = 40
# At 0.45 the detailed router's first pass leaves a quarter fewer Metal2 shorts than at 0.6.
export PLACE_DENSITY = 0.45
# Its detailed routing is the longest step of the whole flow, and every thread adds CPU time to
# it: the whole block took 30.2 CPU minutes in 16.4 minutes of wall time on two threads and 44
# in 14.2 on four, so it runs on one and CI's CPU total stays within a 2-core machine's reach.
export NUM_CORES ?= 1

include $(dir $(abspath $(lastword $(MAKEFILE_LIST))))../common.mk
