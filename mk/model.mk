# =============================================================================
# model.mk : long records on the behavioural model
# =============================================================================

RECORDS_BUILD := $(BUILD)/records
RECORDS_RUNS  := $(RECORDS_BUILD)/runs
RECORDS_CORES ?= 2

.PHONY: records records-runs

# The reader fails on any missing parameters file, and pipefail passes its
# status through tee.
records: records-runs
	@mkdir -p $(RECORDS_BUILD)
	python3 -m model.records --runs $(RECORDS_RUNS) | tee $(RECORDS_BUILD)/model_records.txt

# A missed row makes signoff sim exit 1 with every run in place, so only a
# higher status stops here.
records-runs:
	@mkdir -p $(RECORDS_BUILD)
	signoff sim signoff/unbalanced_pa.toml model --corner tt,ss_cold,ss_hot,ff_hot \
	    -j $(RECORDS_CORES) --samples 0 --out $(RECORDS_RUNS) > $(RECORDS_BUILD)/sim.log 2>&1; \
	    status=$$?; cat $(RECORDS_BUILD)/sim.log; test $$status -le 1

# -----------------------------------------------------------------------------
# Datasheet tables
# -----------------------------------------------------------------------------

.PHONY: datasheet

# Reads the run folders that the last signoff run of the macro left behind.
datasheet:
	python3 -m model.datasheet --runs $(BUILD)/signoff/unbalanced_pa/spec --datasheet doc/datasheet.rst
