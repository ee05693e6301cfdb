# =============================================================================
# plots.mk : datasheet curves drawn from fresh bench runs
# =============================================================================

PLOTS_BUILD   := $(BUILD)/plots
PLOTS_RUNS    := $(PLOTS_BUILD)/runs
PLOTS_BENCHES := sweep smallsignal burst model
PLOTS_CORNERS := tt,ss_cold,ss_hot,ff_hot
PLOTS_CORES   ?= 2

.PHONY: plots plots-runs

plots: layout-plots plots-runs
	python3 -m model.plots --runs $(PLOTS_RUNS)

# -----------------------------------------------------------------------------
# Bench runs
# -----------------------------------------------------------------------------

# signoff sim also exits 1 for a missed row, with every run's files in place,
# so only a higher status stops here. The generator then checks each run it
# draws against the printout, which is kept as sim.log beside the runs.
plots-runs:
	@mkdir -p $(PLOTS_BUILD)
	signoff sim signoff/unbalanced_pa.toml $(PLOTS_BENCHES) --corner $(PLOTS_CORNERS) \
	    -j $(PLOTS_CORES) --samples 0 --out $(PLOTS_RUNS) > $(PLOTS_BUILD)/sim.log 2>&1; \
	    status=$$?; cat $(PLOTS_BUILD)/sim.log; test $$status -le 1
	mv $(PLOTS_BUILD)/sim.log $(PLOTS_RUNS)/sim.log
