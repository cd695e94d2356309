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

.PHONY: all sim-typ corners mc macro-1v2 test check-args python-packages crossings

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

# MACRO AT VDDL 1.2 V, OUTSIDE CI
# CI judges the stretch row function_1v2 at tt alone. This runs the same deck once at every
# corner and records the errors and worst delays for the datasheet in doc/macro_1v2.csv. The
# rows miss at the slow corners, which makes signoff sim exit 1, so its status goes into the
# log, and the record fails only on a log that lacks a corner or cannot be read.
MACRO_1V2_DIR := build/macro_1v2
MACRO_1V2_RUN ?= a run of make macro-1v2
macro-1v2: python-packages monitor layout
	mkdir -p $(MACRO_1V2_DIR)
	{ signoff sim $(CONFIG) macro --corner $$(python3 -c "import tomllib; print(','.join(c['name'] for c in tomllib.load(open('signoff/wooshift.limits.toml', 'rb'))['corner']))") \
	  --at vdd=1.2 -j 4 --out $(MACRO_1V2_DIR)/run; echo "exit status $$?"; } 2>&1 | tee $(MACRO_1V2_DIR)/macro.log
	python3 -m measure.low_supply $(MACRO_1V2_DIR)/macro.log --vdd 1.2 --run "$(MACRO_1V2_RUN)" --output doc/macro_1v2.csv

# TESTS
python-packages:
	@python3 -c "import numpy, pytest" 2>/dev/null \
	  || python3 -m pip install --no-cache-dir --disable-pip-version-check -q pytest numpy

test: python-packages monitor
	python3 -m pytest tests -q
