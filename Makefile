VDDL ?= 1.8
SEEDS ?= 200
CONFIG := signoff/wooshift.toml

include logic/logic.mk
include logic/bench.mk
include layout/layout.mk
include crossings/crossings.mk
include flow/flow.mk
include model/model.mk
include doc/datasheet.mk
include benches/clamp/clamp.mk

.PHONY: all sim-typ corners mc test check-args python-packages crossings

all: monitor

check-args:
	@python3 -c "import sys; v = float('$(VDDL)'); sys.exit(0 if 1.0 <= v <= 2.0 else 1)" 2>/dev/null \
	  || { echo "VDDL must be a voltage between 1.0 and 2.0 (got '$(VDDL)')"; exit 2; }
	@python3 -c "import sys; n = int('$(SEEDS)'); sys.exit(0 if 1 <= n <= 1000 else 1)" 2>/dev/null \
	  || { echo "SEEDS must be a whole number from 1 to 1000 (got '$(SEEDS)')"; exit 2; }

# MAIN JOB
# signoff sim prints every row of the bench. Only the rows set at the VDDL of this run are kept,
# so a 1.8 V run does not report the 1.2 V stretch row. At a VDDL with no rows of its own, the
# macro's edge delays are printed with the rows that judge that supply elsewhere.
SIM_TYP_ROWS_1.8 := function_typ function device_voltage_macro
SIM_TYP_ROWS_1.2 := function_1v2
SIM_TYP_ROWS := $(SIM_TYP_ROWS_$(VDDL))

sim-typ: check-args python-packages monitor layout
	bash -o pipefail -c "signoff sim $(CONFIG) macro --corner tt --at vdd=$(VDDL) \
	  | awk -v keep='$(SIM_TYP_ROWS)' 'BEGIN { split(keep, names, \" \"); for (i in names) wanted[names[i]] = 1 } \
	    /^row / { name = \$$2; sub(/,\$$/, \"\", name); if (!(name in wanted)) next } { print }'"
	$(if $(strip $(SIM_TYP_ROWS)),,@python3 -m measure.supply $(CONFIG) $(VDDL))

corners: python-packages monitor layout
	signoff run $(CONFIG)

mc: check-args python-packages monitor layout
	signoff sim $(CONFIG) mismatch --corner ss_cold --samples $(SEEDS)

# TESTS
python-packages:
	@python3 -c "import numpy, pytest" 2>/dev/null \
	  || python3 -m pip install --no-cache-dir --disable-pip-version-check -q pytest numpy

test: python-packages monitor
	python3 -m pytest tests -q
