# CROSSINGS OUTSIDE CI

CROSSINGS_CONFIG := crossings/wooshift_crossings.toml
CROSSINGS_DIR := build/crossings
CROSSINGS_BENCHES := delay toggle startup powerdown
CROSSINGS_CORNERS := sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_vddl_low,ss_cold_vddh_high,ff_cold,ff_hot_rc_high,ss_cold_rc_low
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
