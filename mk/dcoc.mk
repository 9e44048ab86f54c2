# The DCOC's range at every locked corner, at the two ends of the average photocurrent, through
# review/dcoc_range.toml; logs and CPU times go to build/dcoc, and each run's figures stay in
# its own folder. A point is AVERAGE:SWING in uA.
# 100 uA peak to peak needs 50 uA of average, so the low end runs at 40 uA peak to peak, the
# largest swing that keeps the photocurrent from going negative.
DCOC_CONFIG := review/dcoc_range.toml
DCOC_DIR := build/dcoc
DCOC_CORNERS ?= tt ss_hot ss_cold ff_cold ff_hot
DCOC_POINTS ?= 20:40 200:100
# each run fits two decks at a time, so one job takes two cores
DCOC_JOBS ?= 1
DCOC_FIGURES := fit_done dcoc_low_ua dcoc_high_ua trained train_time_us train_run_us err_flags logic_dcoc_flag \
                model_sink_ua fast_sink_ua fast_limit fast_sink_inside track_sink_ua track_limit track_sink_inside \
                reach_sink_ua cpu_s

.PHONY: dcoc-range dcoc-range-summary dcoc-sink

# A run whose CPU time file exists is skipped, as in make crossed-corners (delete it to repeat the run).
dcoc-range: layout model
	mkdir -p $(DCOC_DIR)
	for corner in $(DCOC_CORNERS); do for point in $(DCOC_POINTS); do \
	    echo "$$corner $${point%%:*} $${point##*:}"; \
	done; done | xargs -P $(DCOC_JOBS) -L 1 sh -c \
	    'test -e $(DCOC_DIR)/$$0_$$1ua.time && exit 0; \
	    /usr/bin/time -f "cpu_s = %U %S" -o $(DCOC_DIR)/$$0_$$1ua.time \
	        signoff sim $(DCOC_CONFIG) dcoc_range --corner $$0 --at iph_avg=$$1e-6 --at iph_pp=$$2e-6 \
	        --out build/signoff/dcoc_$$0_$$1ua > $(DCOC_DIR)/$$0_$$1ua.log 2>&1 || echo "failed: $$0 at $$1 uA"'
	$(MAKE) --no-print-directory dcoc-range-summary

# A run whose model fit failed (a misfit past its bound among the causes) prints fit_done = 0 and
# no model figure; the summary then fails, so the range is never recorded from it unmarked.
dcoc-range-summary:
	@failed=0; for corner in $(DCOC_CORNERS); do for point in $(DCOC_POINTS); do \
	    run=$${corner}_$${point%%:*}ua; \
	    log=$$(ls build/signoff/dcoc_$$run/spec/dcoc_range/*/command.log 2>/dev/null | head -n 1); \
	    test -n "$$log" || continue; \
	    grep -q "^fit_done = 1$$" $$log || { echo "error: the model fit of $$run failed, see $$log"; failed=1; }; \
	    echo "== $$corner at $${point%%:*} uA average, $${point##*:} uA pp, \
	$$(awk '{ print $$3 + $$4 }' $(DCOC_DIR)/$$run.time 2>/dev/null) CPU s"; \
	    for name in $(DCOC_FIGURES); do grep -E "^$$name = " $$log | sed 's/ = /=/'; done \
	        | paste -s -d ' ' | fold -s -w 100; \
	done; done; exit $$failed

# the sink copy's gate sweep with the limit comparator, that of 40fe11a and two other top references
dcoc-sink: layout
	mkdir -p $(DCOC_DIR)
	for corner in $(DCOC_CORNERS); do \
	    /usr/bin/time -f "cpu_s = %U %S" -o $(DCOC_DIR)/sink_$$corner.time \
	        signoff sim $(DCOC_CONFIG) dcoc_sink --corner $$corner --out build/signoff/dcoc_sink_$$corner \
	        > $(DCOC_DIR)/sink_$$corner.log 2>&1 || echo "failed: dcoc_sink at $$corner"; \
	    grep "^dcoc_sink $$corner: " $(DCOC_DIR)/sink_$$corner.log; \
	done
