# REAL-NUMBER MODEL

MODEL_DIR := build/model

.PHONY: model model-records

# Block runs and the model's delay against the macro's at every corner, then the records
model: python-packages layout
	signoff sim $(CONFIG) model --at vdd=1.5 -j 4 --out $(MODEL_DIR)/sim
	python3 -m measure.records collect $(MODEL_DIR)/sim $(MODEL_DIR)/figures
	$(MAKE) model-records

model-records:
	@test -f $(MODEL_DIR)/figures/tt.txt || { echo "no model figures: run make model"; exit 1; }
	python3 -m measure.records run $(MODEL_DIR)/figures $(MODEL_DIR)/records --summary doc/model_records.md
