# Datasheet curves, outside CI

DATASHEET_DIR := $(BUILD)/datasheet
DATASHEET_CORNERS := typical slow_cold slow_hot fast_cold
DATASHEET_FLO := 4e8 7e8 1e9 1.4e9 2e9
DATASHEET_LOOP_CORNERS := typical fast_cold

CONV_DIR := $(DATASHEET_DIR)/conv
CONV_RUNS := $(foreach corner,$(DATASHEET_CORNERS),$(foreach flo,$(DATASHEET_FLO),$(CONV_DIR)/$(corner)/$(flo).status))
AC_DIR := $(DATASHEET_DIR)/ac
AC_RUNS := $(foreach corner,$(DATASHEET_CORNERS),$(AC_DIR)/$(corner)/lna.status) \
	$(foreach corner,$(DATASHEET_LOOP_CORNERS),$(AC_DIR)/$(corner)/loop.status)

.PHONY: datasheet-data datasheet-conv datasheet-conv-runs datasheet-ac datasheet-ac-runs datasheet-model datasheet-tables datasheet-plots

datasheet-data: datasheet-conv datasheet-ac datasheet-model

# conversion gain over the LO range, three runs at a time, nominal only
# Each sweep runs on its own export of HEAD, so the tables name the commit that made them.
datasheet-conv:
	rm -rf $(CONV_DIR)
	$(call export_tree,$(CONV_DIR)/tree)
	$(MAKE) --no-print-directory -j $(JOBS) datasheet-conv-runs
	$(MAKE) --no-print-directory datasheet-tables

datasheet-conv-runs: $(CONV_RUNS)

$(CONV_DIR)/%.status:
	@mkdir -p $(@D)
	@$(call run_bench,$(CONV_DIR)/tree,signoff/rxfe.toml conv --corner $(*D) --at flo=$(*F) --samples 0 -j 1 --out $(abspath $(CONV_DIR))/$*,$(CONV_DIR)/$*)

# NF, S11 and the TIA loop gain from the curves that the lna and loop benches write
datasheet-ac:
	rm -rf $(AC_DIR)
	$(call export_tree,$(AC_DIR)/tree)
	$(MAKE) --no-print-directory -j $(JOBS) datasheet-ac-runs
	$(MAKE) --no-print-directory datasheet-tables

datasheet-ac-runs: $(AC_RUNS)

$(AC_DIR)/%.status:
	@mkdir -p $(@D)
	@$(call run_bench,$(AC_DIR)/tree,signoff/rxfe.toml $(*F) --corner $(*D) -j 1 --out $(abspath $(AC_DIR))/$*,$(AC_DIR)/$*)

# the model's two-tone record at typical
MODEL_DIR := $(DATASHEET_DIR)/model
datasheet-model:
	rm -rf $(MODEL_DIR)
	$(call export_tree,$(MODEL_DIR)/tree)
	@mkdir -p $(MODEL_DIR)
	@$(call run_bench,$(MODEL_DIR)/tree,signoff/rxfe.toml model --corner typical -j 1 --out $(abspath $(MODEL_DIR))/typical,$(MODEL_DIR)/typical)
	$(MAKE) --no-print-directory datasheet-tables

# committed tables and plots
datasheet-tables:
	python3 doc/plots/tables.py $(DATASHEET_DIR) doc/plots

datasheet-plots:
	python3 doc/plots/plots.py doc/plots
