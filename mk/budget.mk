# noise and timing budget at each corner's figures, and the jitter-transfer plot (committed)
BUDGET_FIGURES := $(sort $(wildcard budget/figures_*.toml))

.PHONY: budget budget-plot

budget:
	@test -n "$(BUDGET_FIGURES)" || { echo "error: no budget/figures_*.toml" >&2; exit 1; }
	$(PYTHON) -m budget $(BUDGET_FIGURES)

budget-plot:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib
	$(PYTHON) -m budget.plot doc/plots/jitter_transfer.png budget/figures_ss_hot.toml budget/figures_ss_cold.toml
