# IIP2 trim search outside CI: codes for the fixed-seed samples, committed in benches/iip2_codes.txt

IIP2_DIR := $(BUILD)/iip2
IIP2_CONFIG := runs/iip2.toml
IIP2_JOBS := 3

.PHONY: iip2-search iip2-runs

# the three samples of the iip2 row and the run without mismatch, side by side
iip2-search:
	signoff validate $(IIP2_CONFIG)
	rm -rf $(IIP2_DIR)
	$(call export_tree,$(IIP2_DIR)/tree)
	$(MAKE) --no-print-directory -j 2 iip2-runs
	tclsh runs/iip2_codes.tcl $(IIP2_DIR)/tree.commit benches/iip2_codes.txt doc/iip2_search.md $(IIP2_DIR)/search $(IIP2_DIR)/nominal

iip2-runs: $(IIP2_DIR)/samples.status $(IIP2_DIR)/nominal.status

$(IIP2_DIR)/samples.status:
	@$(call run_bench,$(IIP2_DIR)/tree,$(IIP2_CONFIG) iip2_search --corner typical --samples 3 -j $(IIP2_JOBS) --out $(abspath $(IIP2_DIR))/search,$(IIP2_DIR)/samples)

$(IIP2_DIR)/nominal.status:
	@$(call run_bench,$(IIP2_DIR)/tree,$(IIP2_CONFIG) iip2_search --corner typical -j 1 --out $(abspath $(IIP2_DIR))/nominal,$(IIP2_DIR)/nominal)
