# libpiro: one receiver lane on SKY130
CONFIG := signoff/piro.toml
CORNER ?= tt
PYTHON ?= python3
# The targets here that keep a fitted bench's figures (lane, lane-dev, bench-%, plots) run its fits
# strict: a misfit past its bound stops the bench, where sign-off's own runs print it as a failed figure
STRICT_FITS := PIRO_STRICT_FITS=1

# review checks of the plan, each at its corners
REVIEW := review_r2_order:ss_cold review_r2_order:ff_hot \
          review_r3_polarity:tt review_r3_polarity:ss_cold \
          review_r5_cal:tt review_r5_cal:ss_cold \
          review_r7_walk:tt review_r7_walk:ss_cold \
          review_r8_dcoc_corner:tt review_r8_dcoc_corner:ss_cold \
          review_r10_ctle_zero:tt review_r10_ctle_zero:ss_cold \
          review_r11_bandwidth:ss_cold

.PHONY: all deps build test lane lane-dev review signoff plots clean

all: build

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

build:
	$(PYTHON) -m compileall -q piro dev
	$(MAKE) --no-print-directory --output-sync=target -j 3 rtl model layout

# logic, model and fits add their own targets here
-include mk/*.mk

test: deps
	$(PYTHON) -m pytest -q tests

# whole lane on transistors at one corner, with its figures; the lane bench reads the drawn
# TIA and runs the logic and training code under Verilator, so both are built first
lane: deps model layout
	$(STRICT_FITS) signoff sim $(CONFIG) lane --corner $(CORNER)

# the development deck, with behavioural stand-ins for the levels named in PIRO_STANDINS
lane-dev:
	$(PYTHON) dev/standins.py
	$(STRICT_FITS) signoff sim dev/lane_dev.toml lane_dev --corner $(CORNER)

bench-%: model layout
	$(STRICT_FITS) signoff sim $(CONFIG) $* --corner $(CORNER)

review: model layout
	@for item in $(REVIEW); do \
	    echo "== $${item%%:*} at $${item##*:}"; \
	    signoff sim $(CONFIG) $${item%%:*} --corner $${item##*:} || exit 1; \
	done

signoff: build
	signoff run $(CONFIG)

plots: deps model layout
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) channel_loss --corner tt
	for corner in tt ss_hot ss_cold; do \
	    $(STRICT_FITS) signoff sim $(CONFIG) lane --corner $$corner --out build/signoff/lane_$$corner || exit 1; \
	done
	$(PYTHON) -m piro.plots tt ss_hot ss_cold
	$(MAKE) --no-print-directory training-plot

clean:
	rm -rf build
