# ===========================================================================
# flow.mk  Stock OpenROAD flow of the digital block
# ===========================================================================

.PHONY: flow

# The same script is the signoff bench "flow", where it runs in signoff's
# own folder.
flow:
	python3 scripts/flow.py --out $(BUILD)/flow
