# Crossing and mismatch runs, outside CI

JOBS := 3
SEED := 1
SAMPLES := 16

CROSSING_CONFIG := runs/crossings.toml
CROSSING_DIR := $(BUILD)/crossings
CROSSINGS := slow_cold ff_hot_bcs ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs
CROSSING_BENCHES := cal conv startup loop lna
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(CROSSING_DIR)/$(crossing)/$(bench).status))

MISMATCH_DIR := $(BUILD)/mismatch

# commit and uncommitted design files, before and after the runs
TREE_STATE = { git rev-parse HEAD; git status --porcelain -- benches cells xschem rtl signoff runs; }

.PHONY: crossings crossing-runs crossings-doc mismatch mismatch-run mismatch-doc report-tests

# each bench at each crossing
# The sub-make runs three single-threaded benches at once, so a failed bench
# leaves the others running. Its status file holds the command, exit status
# and wall time, which the report reads.
crossings: all
	signoff validate $(CROSSING_CONFIG)
	rm -rf $(CROSSING_DIR)
	mkdir -p $(CROSSING_DIR)
	$(TREE_STATE) > $(CROSSING_DIR)/tree.start
	$(MAKE) --no-print-directory -j $(JOBS) crossing-runs
	$(TREE_STATE) > $(CROSSING_DIR)/tree.end
	$(MAKE) --no-print-directory crossings-doc

crossing-runs: $(CROSSING_RUNS)

$(CROSSING_DIR)/%.status:
	@mkdir -p $(@D)
	@command="signoff sim $(CROSSING_CONFIG) $(*F) --corner $(*D) --samples 1 --seed $(SEED) -j 1 --out $(CROSSING_DIR)/$*"; \
	echo "$$command"; start=$$(date +%s); status=0; \
	$$command > $(CROSSING_DIR)/$*.log 2>&1 || status=$$?; \
	printf 'command %s\nstatus %d\nseconds %d\n' "$$command" $$status $$(( $$(date +%s) - start )) > $@

crossings-doc:
	tclsh runs/report.tcl crossings $(CROSSING_DIR) doc/crossings.md

# offset before and after trim over fixed seeds
mismatch: all
	$(MAKE) --no-print-directory mismatch-run
	$(MAKE) --no-print-directory mismatch-doc

mismatch-run:
	rm -rf $(MISMATCH_DIR)
	mkdir -p $(MISMATCH_DIR)
	$(TREE_STATE) > $(MISMATCH_DIR)/tree.start
	@command="signoff sim signoff/rxfe.toml cal --corner slow_cold --samples $(SAMPLES) --seed $(SEED) -j $(JOBS) --out $(MISMATCH_DIR)/cal"; \
	echo "$$command"; start=$$(date +%s); status=0; \
	$$command > $(MISMATCH_DIR)/cal.log 2>&1 || status=$$?; \
	printf 'command %s\nstatus %d\nseconds %d\n' "$$command" $$status $$(( $$(date +%s) - start )) > $(MISMATCH_DIR)/cal.status
	$(TREE_STATE) > $(MISMATCH_DIR)/tree.end

mismatch-doc:
	tclsh runs/report.tcl mismatch $(MISMATCH_DIR) doc/mismatch.md

report-tests:
	tclsh tests/report_test.tcl
