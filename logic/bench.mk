# LOGIC BENCHES IN ICARUS

.PHONY: logic logic-reset

logic:
	logic/run.sh --check logic

logic-reset:
	logic/run.sh --check reset
