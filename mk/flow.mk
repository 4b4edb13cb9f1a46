# OFFSET SEARCH THROUGH THE STOCK FLOW

.PHONY: flow

# signoff sim runs flow/run.sh in its own folder and judges the three flow rows on its figures.
flow:
	$(SIGNOFF) sim $(CONFIG) flow
