# ------------------------------------------------------------------------------
# flow_fake.mk   stand-in for the flow's Makefile in the bench tests
# ------------------------------------------------------------------------------

include $(DESIGN_CONFIG)

RESULTS_DIR    := $(WORK_HOME)/results
REPORTS_DIR    := $(WORK_HOME)/reports
LOG_DIR        := $(WORK_HOME)/logs
FAKE_ROUTE_LOG ?= flow_route.txt
FAKE_STATUS    ?= 0

# ---- Flow ----
all:
	mkdir -p $(RESULTS_DIR) $(REPORTS_DIR) $(LOG_DIR)
	cp $(FAKE_CASES)/flow_drc_three.txt $(REPORTS_DIR)/5_route_drc.rpt
	$(if $(FAKE_ROUTE_LOG),cp $(FAKE_CASES)/$(FAKE_ROUTE_LOG) $(LOG_DIR)/5_2_route.log)
	cp $(FAKE_CASES)/flow_sdc_final.txt $(RESULTS_DIR)/6_final.sdc
	touch $(RESULTS_DIR)/6_final.odb $(RESULTS_DIR)/6_final.spef
	@exit $(FAKE_STATUS)

print-%:
	@echo '$*: $($*)'
