# IIP2 trim search outside CI: codes for the fixed-seed samples, committed in benches/iip2_codes.txt

IIP2_DIR := $(BUILD)/iip2
IIP2_CONFIG := runs/iip2.toml
IIP2_JOBS := 4

.PHONY: iip2-search

# the run without mismatch and the three samples of the iip2 row, one run each
iip2-search:
	signoff validate $(IIP2_CONFIG)
	rm -rf $(IIP2_DIR)
	$(call export_tree,$(IIP2_DIR)/tree)
	@$(call run_bench,$(IIP2_DIR)/tree,$(IIP2_CONFIG) iip2_search --corner typical --samples 3 -j $(IIP2_JOBS) --out $(abspath $(IIP2_DIR))/search,$(IIP2_DIR)/search)
	tclsh runs/iip2_codes.tcl $(IIP2_DIR)/search $(IIP2_DIR)/tree.commit benches/iip2_codes.txt doc/iip2_search.md
