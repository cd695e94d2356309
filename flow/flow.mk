# OPENROAD FLOW

.PHONY: flow
flow:
	flow/run.sh build/flow
