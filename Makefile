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
sim-typ: check-args python-packages monitor layout
	signoff sim $(CONFIG) macro --corner tt --at vdd=$(VDDL)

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
