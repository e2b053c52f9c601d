# Crossing and mismatch runs, outside CI

JOBS := 3
SEED := 1
SAMPLES := 16

# signoff sim takes no --samples 1, so the cal bench runs its first two samples.
# The other benches get no --samples, which would add mismatch runs to them too.
CROSSING_SAMPLES := 2
CROSSING_CONFIG := runs/crossings.toml
CROSSING_DIR := $(BUILD)/crossings
CROSSING_TREE := $(CROSSING_DIR)/tree
CROSSINGS := slow_cold ff_hot_bcs ss_cold_bcs ss_hot_bcs ff_cold_wcs ff_hot_wcs
CROSSING_BENCHES := cal conv startup loop lna cmp
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(CROSSING_DIR)/$(crossing)/$(bench).status))

MISMATCH_DIR := $(BUILD)/mismatch
MISMATCH_TREE := $(MISMATCH_DIR)/tree

.PHONY: crossings crossing-runs crossings-doc mismatch mismatch-doc report-tests fingers

# committed tree, exported and built
# Other benches are edited in this working tree while the runs go on, so the
# runs use an export of HEAD, and the report names that commit.
define export_tree
rm -rf $(1) $(1).commit
mkdir -p $(1)
commit=$$(git rev-parse HEAD) && git archive $$commit | tar -x -C $(1) && echo $$commit > $(1).commit
$(MAKE) --no-print-directory -C $(1) all > $(1).build.log 2>&1 || { cat $(1).build.log; exit 1; }
endef

# one status file for each run
# It holds the command, its exit status and the wall time, and a failed run
# leaves the other runs going.
define run_bench
command="signoff sim $(2)"; echo "$$command"; start=$$(date +%s); status=0; \
(cd $(1) && $$command) > $(3).log 2>&1 || status=$$?; \
printf 'command %s\nstatus %d\nseconds %d\n' "$$command" $$status $$(( $$(date +%s) - start )) > $(3).status
endef

# each bench at each crossing, three at a time
crossings:
	signoff validate $(CROSSING_CONFIG)
	rm -rf $(CROSSING_DIR)
	$(call export_tree,$(CROSSING_TREE))
	$(MAKE) --no-print-directory -j $(JOBS) crossing-runs
	$(MAKE) --no-print-directory crossings-doc

crossing-runs: $(CROSSING_RUNS)

$(CROSSING_DIR)/%.status:
	@mkdir -p $(@D)
	@$(call run_bench,$(CROSSING_TREE),$(CROSSING_CONFIG) $(*F) --corner $(*D)$(if $(filter cal,$(*F)), --samples $(CROSSING_SAMPLES) --seed $(SEED)) -j 1 --out $(abspath $(CROSSING_DIR))/$*,$(CROSSING_DIR)/$*)

crossings-doc:
	tclsh runs/report.tcl crossings $(CROSSING_DIR) doc/crossings.md "$(CROSSINGS)" "$(CROSSING_BENCHES)"

# offset before and after trim over fixed seeds
mismatch:
	rm -rf $(MISMATCH_DIR)
	$(call export_tree,$(MISMATCH_TREE))
	@$(call run_bench,$(MISMATCH_TREE),signoff/rxfe.toml cal --corner slow_cold --samples $(SAMPLES) --seed $(SEED) -j $(JOBS) --out $(abspath $(MISMATCH_DIR))/cal,$(MISMATCH_DIR)/cal)
	$(MAKE) --no-print-directory mismatch-doc

mismatch-doc:
	tclsh runs/report.tcl mismatch $(MISMATCH_DIR) doc/mismatch.md

report-tests:
	tclsh tests/report_test.tcl

# merged LNA netlist against Magic's finger-by-finger one, one run at a time
fingers: all
	tclsh runs/fingers.tcl $(BUILD)/fingers $(BUILD)/fingers.md
