# review_r2_order over all 40 spacing and release combinations (R2), five decks a corner,
# each with one spacing and the eight release instants; results go into the run folders
R2_DIR := build/review_r2
R2_SPACINGS := 0 0.25 0.5 0.75 1
R2_CORNERS ?= ss_cold ff_hot
R2_JOBS ?= 2

.PHONY: review-r2-sweep

$(R2_DIR)/r2.toml: benches/review_r2_order.sp mk/review.mk
	mkdir -p $(R2_DIR)
	printf '%s\n' 'include = ["signoff/piro.toml"]' > $@
	for spacing in $(R2_SPACINGS); do \
	    name=review_r2_s$$(echo $$spacing | tr -d .); \
	    sed -e "s/^compose spacing_list values .*/compose spacing_list values $$spacing $$spacing $$spacing $$spacing $$spacing $$spacing $$spacing $$spacing/" \
	        -e "s|^\.include \.\./|.include ../../|" benches/review_r2_order.sp > $(R2_DIR)/$$name.sp; \
	    grep -q "values $$spacing $$spacing" $(R2_DIR)/$$name.sp || exit 1; \
	    printf '%s\n' '' '[[bench]]' "name = \"$$name\"" "deck = \"$(R2_DIR)/$$name.sp\"" 'minutes = 90' >> $@; \
	done

review-r2-sweep: $(R2_DIR)/r2.toml
	for corner in $(R2_CORNERS); do for spacing in $(R2_SPACINGS); do \
	    echo "review_r2_s$$(echo $$spacing | tr -d .) $$corner"; \
	done; done | xargs -P $(R2_JOBS) -L 1 sh -c \
	    'signoff sim $(R2_DIR)/r2.toml $$0 --corner $$1 --out build/signoff/r2_$$1_$$0 > $(R2_DIR)/$$0_$$1.log 2>&1 || { echo "failed: $$0 at $$1"; exit 1; }'
	grep -h "misordered_words\|load_cycles\|runs =" $(R2_DIR)/*.log

# CTLE input swing and the 1 dB compression of the CTLE and first two VGA stages at one corner,
# a locked one or one of review/crossed_corners.toml
LOCKED_CORNERS := tt ss_hot ss_cold ff_cold ff_hot
EQUALISER_CONFIG ?= $(if $(filter $(CORNER),$(LOCKED_CORNERS)),review/equaliser.toml,review/equaliser_crossed.toml)

.PHONY: equalizer-linearity
equalizer-linearity:
	signoff sim $(EQUALISER_CONFIG) equalizer_linearity --corner $(CORNER) --out build/signoff/equalizer_linearity_$(CORNER)

# The lane bench at the four process ends of temperature and supply that no locked corner holds
# (R9), each from the locked corner of its process and temperature at the other supply. Pinning
# iph_pp and bit_rate keeps signoff from adding the two stretch points. A lane bench fits two decks
# at once, so one point runs at a time unless R9_JOBS says otherwise.
R9_DIR := build/review_r9
R9_POINTS ?= ss_cold:1.89 ss_hot:1.89 ff_cold:1.71 ff_hot:1.71
R9_JOBS ?= 1
R9_FIGURES := bit_errors bits_checked ctle_code vga_code data_code edge_code settled_code_span \
              eye_height_mv eye_width_ui model_eye_height_mv eye_height_error_pct \
              model_sampling_minus_centre_ps sampling_minus_centre_ps threshold_opening_mv \
              threshold_opening_pct zero_opening_mv model_threshold_opening_pct fit_misfit_excess_pct

.PHONY: review-r9-eye review-r9-eye-figures

# The fits are strict, as in make lane. signoff sim exits non-zero on a missed row as well as on a
# failed bench, so every point runs and the figures are printed before the target fails
review-r9-eye: model layout
	mkdir -p $(R9_DIR)
	echo $(R9_POINTS) | tr ' ' '\n' | xargs -P $(R9_JOBS) -I POINT sh -c \
	    'corner=$${1%:*}; vdd=$${1#*:}; name=$${corner}_$$(echo $$vdd | tr . v); \
	    $(STRICT_FITS) /usr/bin/time -v -o $(R9_DIR)/$$name.time signoff sim $(CONFIG) lane --corner $$corner -j 1 \
	        --at vdd=$$vdd --at iph_pp=100e-6 --at bit_rate=2.5e9 --out build/signoff/r9_$$name \
	        > $(R9_DIR)/$$name.log 2>&1; echo $$? > $(R9_DIR)/$$name.status' sh POINT
	$(MAKE) --no-print-directory review-r9-eye-figures

review-r9-eye-figures:
	@status=0; for point in $(R9_POINTS); do \
	    corner=$${point%:*}; vdd=$${point#*:}; name=$${corner}_$$(echo $$vdd | tr . v); \
	    echo "== $$corner at $$vdd V"; \
	    test "$$(cat $(R9_DIR)/$$name.status 2>/dev/null)" = 0 || status=1; \
	    grep -h "^row .* missed\|^row .* failed" $(R9_DIR)/$$name.log; \
	    log=$$(find build/signoff/r9_$$name/spec/lane -name command.log 2>/dev/null | head -n 1); \
	    test -n "$$log" || { echo "no lane log"; status=1; continue; }; \
	    grep -h "^model fit:\|^trained codes:" $$log; \
	    for figure in $(R9_FIGURES); do grep -h "^$$figure = " $$log || echo "$$figure missing"; done; \
	    awk -F': ' '/User time|System time/ { cpu += $$2 } END { printf "cpu_s = %.0f\n", cpu }' $(R9_DIR)/$$name.time; \
	done; exit $$status

# The front end after long runs, an isolated one and its mirror image, stage by stage, and its
# small-signal response at the one and zero photocurrents, at three points of fast silicon.
# corner:vdd:CTLE:VGA:instant, the codes and sampling instant (ps after the bit's start) of the lane
# runs of review-r9-eye at 1.71 V; the locked ff_hot takes CI's trained codes of 9573189 and the
# instant of the 1.71 V run.
RUNS_CONFIG := review/frontend_runs.toml
RUNS_DIR := build/frontend_runs
RUNS_POINTS ?= ff_hot:1.71:12:2:404 ff_cold:1.71:12:1:362 ff_hot:1.89:11:2:404
RUNS_BENCHES ?= frontend_runs tia_levels
RUNS_JOBS ?= 2

.PHONY: frontend-runs

frontend-runs: layout
	mkdir -p $(RUNS_DIR)
	for bench in $(RUNS_BENCHES); do for point in $(RUNS_POINTS); do echo $$bench:$$point; done; done | \
	xargs -P $(RUNS_JOBS) -I POINT sh -c \
	    'set -- $$(echo $$1 | tr : " "); name=$${1}_$${2}_$$(echo $$3 | tr . v); \
	    /usr/bin/time -f "cpu_s = %U %S" -o $(RUNS_DIR)/$$name.time \
	        signoff sim $(RUNS_CONFIG) $$1 --corner $$2 -j 1 --at vdd=$$3 --at ctle_code=$$4 \
	            --at vga_code=$$5 $$(test $$1 = frontend_runs && echo --at sample_ps=$$6) --out build/signoff/$$name \
	        > $(RUNS_DIR)/$$name.log 2>&1 || echo "failed: $$name"' sh POINT
	for name in $$(cd $(RUNS_DIR) && ls *.time | sed 's/\.time$$//'); do echo "== $$name"; \
	    grep -h "_mv = \|_pct = \|_ghz = \|_dbohm = \|_v = \|_gain = " build/signoff/$$name/spec/*/*/run.log; \
	    cat $(RUNS_DIR)/$$name.time; done

# The TIA inverter's devices at the one and zero photocurrents, on the schematic (the extracted TIA
# renames them), at each locked corner's trained codes and at the two fast points at 1.71 V
DEVICE_POINTS ?= tt:1.8:15:0 ss_hot:1.71:15:0 ss_cold:1.71:15:0 ff_cold:1.89:11:1 ff_hot:1.89:11:2 \
                 ff_cold:1.71:12:1 ff_hot:1.71:12:2

.PHONY: tia-devices

tia-devices:
	mkdir -p $(RUNS_DIR)
	echo $(DEVICE_POINTS) | tr ' ' '\n' | xargs -P $(RUNS_JOBS) -I POINT sh -c \
	    'set -- $$(echo $$1 | tr : " "); name=tia_devices_$${1}_$$(echo $$2 | tr . v); \
	    /usr/bin/time -f "cpu_s = %U %S" -o $(RUNS_DIR)/$$name.time \
	        signoff sim $(RUNS_CONFIG) tia_levels --corner $$1 -j 1 --schematic --at vdd=$$2 --at ctle_code=$$3 \
	            --at vga_code=$$4 --at devices=1 --out build/signoff/$$name \
	        > $(RUNS_DIR)/$$name.log 2>&1 || echo "failed: $$name"' sh POINT
	for point in $(DEVICE_POINTS); do set -- $$(echo $$point | tr : " "); name=tia_devices_$${1}_$$(echo $$2 | tr . v); \
	    echo "== $$name"; grep -h "_tia_p_vds\|_gain = \|_tia_bw_ghz\|_tia_dbohm" build/signoff/$$name/spec/*/*/run.log; \
	    cat $(RUNS_DIR)/$$name.time; done
