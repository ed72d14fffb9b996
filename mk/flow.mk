# ----------------------------------------------------------------------------
# flow.mk  sequencer through the OpenROAD flow
# ----------------------------------------------------------------------------
.PHONY: flow

# routed sequencer in build/flow, figures on stdout
flow:
	SIGNOFF_DIR=$(CURDIR)/build/flow bash benches/flow.sh
