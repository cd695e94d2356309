# DATASHEET

SIGNOFF_RUN ?= build/signoff
RUN_NAME ?=
MODEL_RUN ?=
DATASHEET_OUT ?= doc
MODEL_DIR ?= build/model

.PHONY: datasheet

# The run folder holds one subfolder for each configuration in signoff/.
datasheet:
	@ls $(SIGNOFF_RUN)/*/spec/values.csv >/dev/null 2>&1 \
	  || { echo "no sign-off values under $(SIGNOFF_RUN): run make corners (signoff run) first"; exit 1; }
	@test -f $(MODEL_DIR)/records/tt/delay.csv -a -f doc/model_records.md \
	  || { echo "no model records under $(MODEL_DIR)/records: run make model first"; exit 1; }
	@python3 -c "import matplotlib" 2>/dev/null \
	  || python3 -m pip install --no-cache-dir --disable-pip-version-check -q matplotlib
	python3 doc/datasheet.py $(SIGNOFF_RUN) --records $(MODEL_DIR)/records --figures $(MODEL_DIR)/figures \
	  --out $(DATASHEET_OUT) $(if $(RUN_NAME),--run "$(RUN_NAME)") \
	  $(if $(MODEL_RUN),--model-run "$(MODEL_RUN)")
