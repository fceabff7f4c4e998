# ==============================================================================
# Makefile -- stand-in for the stock flow, laying down the case reports
# ==============================================================================

# The flow script runs this in place of ORFS, with the same variables, to be
# tested without a run of the flow. LEAVE_OUT names one report to withhold.

CASES   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PLACE   := sky130hd/godet_cal/base
REPORTS := $(WORK_HOME)/reports/$(PLACE)
LOGS    := $(WORK_HOME)/logs/$(PLACE)

all:
	mkdir -p $(REPORTS) $(LOGS)
	cp $(CASES)/flow_setup.rpt $(REPORTS)/godet_cal_setup.rpt
	cp $(CASES)/flow_hold.rpt  $(REPORTS)/godet_cal_hold.rpt
	cp $(CASES)/flow_route.log $(LOGS)/5_2_route.log
	$(if $(LEAVE_OUT),rm $(REPORTS)/$(LEAVE_OUT) $(LOGS)/$(LEAVE_OUT) -f)
