# Two-tone on transistors across the LO range, with the model bench at the same corners, outside CI

TWOTONE_JOBS := 7
TWOTONE_DIR := $(BUILD)/twotone
TWOTONE_CONFIG := runs/twotone.toml
TWOTONE_CORNERS := typical slow_cold slow_hot fast_cold
TWOTONE_FLO := 4e8 1e9 2e9
TWOTONE_RUNS := $(foreach corner,$(TWOTONE_CORNERS),$(TWOTONE_DIR)/$(corner)/spec.status) \
	$(foreach corner,slow_cold slow_hot typical fast_cold,$(foreach flo,$(TWOTONE_FLO),$(TWOTONE_DIR)/$(corner)/$(flo).status)) \
	$(foreach corner,$(TWOTONE_CORNERS),$(TWOTONE_DIR)/$(corner)/model.status)

.PHONY: twotone twotone-runs twotone-doc

twotone:
	signoff validate $(TWOTONE_CONFIG)
	rm -rf $(TWOTONE_DIR)
	$(call export_tree,$(TWOTONE_DIR)/tree)
	$(MAKE) --no-print-directory -j $(TWOTONE_JOBS) twotone-runs
	$(MAKE) --no-print-directory twotone-doc

twotone-runs: $(TWOTONE_RUNS)

$(TWOTONE_DIR)/%/model.status:
	@mkdir -p $(@D)
	@$(call run_bench,$(TWOTONE_DIR)/tree,$(TWOTONE_CONFIG) model --corner $* -j 1 --out $(abspath $(TWOTONE_DIR))/$*/model,$(TWOTONE_DIR)/$*/model)

# the specification's tones, 1005 and 1006 MHz, over 1 us; at slow_cold at a second level for the slope
$(TWOTONE_DIR)/%/spec.status:
	@mkdir -p $(@D)
	@$(call run_bench,$(TWOTONE_DIR)/tree,$(TWOTONE_CONFIG) twotone --corner $* --at flo=1e9 --at if_low=5e6 --at if_high=6e6 --at window=1e-6 -j 1 --out $(abspath $(TWOTONE_DIR))/$*/spec,$(TWOTONE_DIR)/$*/spec)

$(TWOTONE_DIR)/%.status:
	@mkdir -p $(@D)
	@$(call run_bench,$(TWOTONE_DIR)/tree,$(TWOTONE_CONFIG) twotone --corner $(*D) --at flo=$(*F) -j 1 --out $(abspath $(TWOTONE_DIR))/$*,$(TWOTONE_DIR)/$*)

twotone-doc:
	tclsh runs/report.tcl twotone $(TWOTONE_DIR) doc/twotone.md "$(TWOTONE_CORNERS)" "$(TWOTONE_FLO)"
