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
