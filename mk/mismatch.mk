# Whole front end under mismatch at each corner's trained codes, nominal first, one signoff sim
# at a time; sample logs and CPU times go to build/frontend_mismatch/CORNER
MISMATCH_CONFIG := review/frontend_mismatch.toml
MISMATCH_DIR := build/frontend_mismatch
# corner:CTLE:VGA, the codes that the lane trained to in CI's run of 9573189
MISMATCH_POINTS ?= ss_cold:15:0 tt:15:0 ff_hot:11:2
MISMATCH_SAMPLES ?= 20

.PHONY: frontend-mismatch frontend-mismatch-table

# A run whose CPU time file holds a time is skipped (delete the file to repeat it). A failed run is
# logged and the others go on, and the table then fails on its missing samples.
frontend-mismatch: layout
	mkdir -p $(MISMATCH_DIR)
	for point in $(MISMATCH_POINTS); do \
	    corner=$${point%%:*}; codes=$${point#*:}; ctle=$${codes%%:*}; vga=$${codes#*:}; \
	    mkdir -p $(MISMATCH_DIR)/$$corner; \
	    for run in nominal samples; do \
	        test -s $(MISMATCH_DIR)/$$corner/$$run.time && continue; \
	        out=build/signoff/frontend_mismatch_$${corner}_$$run; \
	        if [ $$run = samples ]; then draw="--samples $(MISMATCH_SAMPLES)"; else draw=""; fi; \
	        /usr/bin/time -f "cpu_s = %U %S" -o $(MISMATCH_DIR)/$$corner/$$run.time \
	            signoff sim $(MISMATCH_CONFIG) frontend_mismatch --corner $$corner $$draw -j 1 \
	                --at ctle_code=$$ctle --at vga_code=$$vga --out $$out \
	            > $(MISMATCH_DIR)/$$corner/$$run.log 2>&1 || echo "failed: $$run at $$corner"; \
	        for log in $$out/spec/frontend_mismatch/*/run.log; do \
	            folder=$$(basename $$(dirname $$log)); \
	            case $$folder in *_sample_*) name=sample_$${folder##*_sample_};; *) name=nominal;; esac; \
	            cp $$log $(MISMATCH_DIR)/$$corner/$$name.run.log; \
	        done; \
	    done; \
	done
	$(MAKE) --no-print-directory frontend-mismatch-table

frontend-mismatch-table:
	$(PYTHON) -m piro.frontend_mismatch $(MISMATCH_DIR) $(foreach point,$(MISMATCH_POINTS),$(firstword $(subst :, ,$(point))))
