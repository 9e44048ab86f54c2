# Shortest bench of every leaf block at each crossed corner of review/crossed_corners.toml,
# one signoff sim at a time by default; logs and CPU times go to build/crossed
CROSSED_CONFIG := review/crossed_corners.toml
CROSSED_DIR := build/crossed
# clocking_skew (about 6 CPU minutes) and retimer_timing (about 16) are left to
# CROSSED_BENCHES=..., and retimer_bisect stands in for the latter
CROSSED_BENCHES ?= rx_pad_cap tia_ac dcoc_amp bias_currents ctle_ac vga_ac cmfb_hold \
                   slicer_decision clk_rx_delay pi_interp clk_buf_drive retimer_bisect \
                   demux4_order clkdiv_tran review_r3_polarity review_r8_dcoc_corner
CROSSED_CORNERS ?= ss_cold_hv ff_hot_lv ss_hot_lowrc ff_cold_highrc sf_cold sf_hot fs_cold fs_hot
CROSSED_JOBS ?= 1

.PHONY: crossed-corners crossed-corners-tt crossed-summary crossed-reference crossed-linearity \
        crossed-linearity-codes

# A failed run is logged and the sweep goes on, because a bench that can't run at a
# crossing is itself a result. A run whose CPU time file exists is skipped when its turn
# comes, so a second sweep in the other corner order shares the work (delete the file
# to repeat a run).
crossed-corners: layout
	mkdir -p $(CROSSED_DIR)
	for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	    echo "$$bench $$corner"; \
	done; done | xargs -P $(CROSSED_JOBS) -L 1 sh -c \
	    'test -e $(CROSSED_DIR)/$$0_$$1.time && exit 0; \
	    /usr/bin/time -f "cpu_s = %U %S" -o $(CROSSED_DIR)/$$0_$$1.time \
	        signoff sim $(CROSSED_CONFIG) $$0 --corner $$1 --out build/signoff/crossed_$$1_$$0 \
	        > $(CROSSED_DIR)/$$0_$$1.log 2>&1 || echo "failed: $$0 at $$1"'
	$(MAKE) --no-print-directory crossed-summary

# the equaliser's linearity bench at each crossed corner, through make equalizer-linearity,
# with the same logs, CPU times and skipping rule as crossed-corners
crossed-linearity: layout
	mkdir -p $(CROSSED_DIR)
	for corner in $(CROSSED_CORNERS); do echo $$corner; done | xargs -P $(CROSSED_JOBS) -L 1 sh -c \
	    'test -e $(CROSSED_DIR)/equalizer_linearity_$$0.time && exit 0; \
	    /usr/bin/time -f "cpu_s = %U %S" -o $(CROSSED_DIR)/equalizer_linearity_$$0.time \
	        $(MAKE) --no-print-directory equalizer-linearity CORNER=$$0 \
	        > $(CROSSED_DIR)/equalizer_linearity_$$0.log 2>&1 || echo "failed: equalizer_linearity at $$0"'

# the same benches at tt, for their run times and the reference figures
crossed-corners-tt:
	$(MAKE) --no-print-directory crossed-corners CROSSED_CORNERS=tt

crossed-summary:
	@for log in $(CROSSED_DIR)/*.log; do \
	    run=$$(basename $$log .log); \
	    echo "$$run $$(awk '{ print $$3 + $$4 }' $(CROSSED_DIR)/$$run.time 2>/dev/null) s"; \
	    grep -E '^[a-z0-9_]+ [a-z0-9_]+: ' $$log || tail -n 3 $$log; \
	done

# the two short review benches at locked corners, through a configuration that adds them
# to signoff/piro.toml
CROSSED_REFERENCE ?= pi_interp:ff_hot pi_interp:ff_cold

$(CROSSED_DIR)/reference.toml: review/crossed_corners.toml mk/corners.mk
	mkdir -p $(CROSSED_DIR)
	printf '%s\n' 'include = ["signoff/piro.toml"]' > $@
	for bench in pi_interp retimer_bisect; do \
	    printf '%s\n' '' '[[bench]]' "name = \"$$bench\"" "deck = \"review/$$bench.sp\"" 'minutes = 10' >> $@; \
	done

crossed-reference: $(CROSSED_DIR)/reference.toml
	for item in $(CROSSED_REFERENCE); do \
	    bench=$${item%%:*}; corner=$${item##*:}; \
	    /usr/bin/time -f "cpu_s = %U %S" -o $(CROSSED_DIR)/$${bench}_$$corner.time \
	        signoff sim $< $$bench --corner $$corner --out build/signoff/crossed_$${corner}_$$bench \
	        > $(CROSSED_DIR)/$${bench}_$$corner.log 2>&1 || echo "failed: $$bench at $$corner"; \
	done

# The linearity deck at CTLE code 0 and the middle VGA codes, at the corner's own average
# photocurrent only, to find the highest VGA code at which the second stage stays within 1 dB
CROSSED_LINEARITY_CODES ?= 3 4 5 6
CROSSED_LINEARITY_CORNERS ?= ss_cold_hv ss_hot_lowrc sf_cold sf_hot

$(CROSSED_DIR)/linearity_codes.toml: benches/equalizer_linearity.sp review/crossed_corners.toml mk/corners.mk
	mkdir -p $(CROSSED_DIR)
	sed -e 's/^foreach average 1 2$$/foreach average 1/' \
	    -e 's/^    set vga_codes = ( 0 7 )$$/    set vga_codes = ( $(CROSSED_LINEARITY_CODES) )/' \
	    -e 's/^  foreach ctle 0 15$$/  foreach ctle 0/' \
	    -e 's|^\.include \.\./|.include ../../|' benches/equalizer_linearity.sp > $(CROSSED_DIR)/linearity_codes.sp
	grep -q '^foreach average 1$$' $(CROSSED_DIR)/linearity_codes.sp
	grep -q 'set vga_codes = ( $(CROSSED_LINEARITY_CODES) )' $(CROSSED_DIR)/linearity_codes.sp
	grep -q '^  foreach ctle 0$$' $(CROSSED_DIR)/linearity_codes.sp
	printf '%s\n' 'include = ["review/crossed_corners.toml"]' '' '[[bench]]' 'name = "linearity_codes"' \
	    'deck = "$(CROSSED_DIR)/linearity_codes.sp"' 'post = "python3 benches/equalizer_linearity.py"' \
	    'minutes = 20' > $@

crossed-linearity-codes: $(CROSSED_DIR)/linearity_codes.toml layout
	for corner in $(CROSSED_LINEARITY_CORNERS); do echo $$corner; done | xargs -P $(CROSSED_JOBS) -L 1 sh -c \
	    'test -e $(CROSSED_DIR)/linearity_codes_$$0.time && exit 0; \
	    /usr/bin/time -f "cpu_s = %U %S" -o $(CROSSED_DIR)/linearity_codes_$$0.time \
	        signoff sim $< linearity_codes --corner $$0 --out build/signoff/crossed_$$0_linearity_codes \
	        > $(CROSSED_DIR)/linearity_codes_$$0.log 2>&1 || echo "failed: linearity_codes at $$0"'
