# =============================================================================
# flow.mk : wake sequencer through the stock OpenROAD flow
# =============================================================================

FLOW_BUILD := $(BUILD)/flow

.PHONY: flow

flow: | kit
	flow/run_flow.sh $(FLOW_BUILD)
