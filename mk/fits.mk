# interpolator table from one segment against a walk of all 128 codes (T2), at tt
FITS_DIR := build/fits

.PHONY: pi-table-check

pi-table-check:
	mkdir -p $(FITS_DIR)
	printf '%s\n' 'include = ["signoff/piro.toml"]' '' '[[bench]]' 'name = "pi_table_check"' \
	    'command = "python3 -m piro.pi_check"' 'cell = ["clk_rx", "pi", "clk_buf"]' 'minutes = 30' \
	    > $(FITS_DIR)/pi_check.toml
	signoff sim $(FITS_DIR)/pi_check.toml pi_table_check --corner tt
