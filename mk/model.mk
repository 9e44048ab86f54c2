# lane model, logic bench and training code under Verilator
MODEL_DIR := build/model
MODEL_SIM := $(MODEL_DIR)/piro_sim
MODEL_SV := model/piro_params.sv model/piro_random.sv model/piro_pulse.sv model/piro_lane_model.sv
MODEL_CPP := verif/bench/main.cpp verif/bench/modes.cpp verif/bench/cases.cpp train/train.c
MODEL_RTL ?= $(sort $(wildcard rtl/*.sv))
MODEL_CASE_PARAMS := tests/cases/model_typical.params
MODEL_JOBS ?= 4

.PHONY: model logic-bench training-plot

model: $(MODEL_SIM)

$(MODEL_SIM): $(MODEL_SV) $(MODEL_RTL) verif/bench/piro_bench.sv $(MODEL_CPP) $(wildcard verif/bench/*.h train/*.h) mk/model.mk
	@test -n "$(MODEL_RTL)" || { echo "error: no logic sources in rtl/"; exit 1; }
	mkdir -p $(MODEL_DIR)/obj
	verilator --cc --exe --build -j $(MODEL_JOBS) -O3 -Wno-fatal -Wno-lint -Wno-style --x-assign 0 --x-initial 0 \
	    --top-module piro_bench --Mdir $(MODEL_DIR)/obj -o ../piro_sim \
	    -CFLAGS "-O2 -std=c++17 -I$(CURDIR)/train -I$(CURDIR)/verif/bench" \
	    $(MODEL_SV) $(MODEL_RTL) verif/bench/piro_bench.sv $(addprefix $(CURDIR)/,$(MODEL_CPP))

# The logic bench prints one line a case and failures = N, then the reset test prints
# unknown_outputs = N. The build log is kept aside so that only figures carry " = ".
logic-bench:
	@mkdir -p $(MODEL_DIR)
	@$(MAKE) -s --no-print-directory model > $(MODEL_DIR)/build.log 2>&1 \
	    || { tail -n 30 $(MODEL_DIR)/build.log >&2; echo "error: the model did not build" >&2; exit 1; }
	@$(MODEL_SIM) +params=$(MODEL_CASE_PARAMS) +mode=cases +seed=1
	@$(MAKE) -s --no-print-directory reset-test

# Training traces at tt and both slow corners from their fitted sets, drawn into
# doc/plots/training_tt.png (committed)
TRAINING_CORNERS := tt ss_hot ss_cold
TRAINING_TRACES := $(foreach corner,$(TRAINING_CORNERS),$(MODEL_DIR)/training_$(corner).txt)

$(MODEL_DIR)/training_%.txt: tests/cases/fit_%.params $(MODEL_SIM)
	$(MODEL_SIM) +params=$< +mode=train +seed=1 +trace=$@ > $(MODEL_DIR)/training_$*.log 2>&1

training-plot: $(TRAINING_TRACES)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m piro.train_plot doc/plots/training_tt.png "+mode=train +seed=1, tests/cases/fit_*.params" \
	    $(foreach corner,$(TRAINING_CORNERS),$(corner)=$(MODEL_DIR)/training_$(corner).txt)
