# noise and timing budget at each corner's figures, and the jitter-transfer plot (committed)
BUDGET_FIGURES := $(sort $(wildcard budget/figures_*.toml))

.PHONY: budget budget-plot budget-figures

budget:
	@test -n "$(BUDGET_FIGURES)" || { echo "error: no budget/figures_*.toml" >&2; exit 1; }
	$(PYTHON) -m budget $(BUDGET_FIGURES)

budget-plot:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib
	$(PYTHON) -m budget.plot doc/plots/jitter_transfer.png budget/figures_ss_hot.toml budget/figures_ss_cold.toml

# figures files from a whole sign-off run's folder (committed, with the revision of that run)
BUDGET_RUN ?= build/signoff/piro
budget-figures:
	@test -n "$(REVISION)" || { echo "error: give REVISION=, the revision that the run in $(BUDGET_RUN) was made on" >&2; exit 1; }
	$(PYTHON) -m budget.generate $(BUDGET_RUN) $(REVISION)
