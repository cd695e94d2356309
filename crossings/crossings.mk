# CROSSINGS OUTSIDE CI

CROSSINGS_CONFIG := crossings/wooshift_crossings.toml
CROSSINGS_DIR := build/crossings
CROSSINGS_BENCHES := delay toggle startup powerdown
# every [[corner]] of the configuration, in its order
CROSSINGS_CORNERS = $(shell python3 -c "import tomllib; print(','.join(corner['name'] for corner in tomllib.load(open('$(CROSSINGS_CONFIG)', 'rb'))['corner']))")
CROSSINGS_RECORD := doc/crossings.md

# A missed row makes signoff sim exit 1, so each status goes into the log and the
# loop carries on. record.py then fails only on a log that is missing or unreadable.
crossings: python-packages monitor layout
	mkdir -p $(CROSSINGS_DIR)
	@for bench in $(CROSSINGS_BENCHES); do \
	  log=$(CROSSINGS_DIR)/$$bench.log; \
	  command="signoff sim $(CROSSINGS_CONFIG) $$bench --corner $(CROSSINGS_CORNERS) -j 3 --out $(CROSSINGS_DIR)/$$bench"; \
	  echo "\$$ $$command" | tee $$log; \
	  start=$$(date +%s); \
	  { $$command; status=$$?; echo "exit status $$status after $$(( $$(date +%s) - start )) s"; } 2>&1 | tee -a $$log; \
	done
	python3 crossings/record.py --config $(CROSSINGS_CONFIG) --logs $(CROSSINGS_DIR) \
	  --output $(CROSSINGS_RECORD) $(CROSSINGS_BENCHES)
