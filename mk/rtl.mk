# Logic: synthesis to sky130_fd_sc_hd, lint, reset test and interpolator decode check

RTL_SOURCES := $(wildcard rtl/*.sv)
RTL_BUILD := build/rtl
RTL_LIBERTY ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_IVERILOG := iverilog -g2012

RTL_YOSYS := read_liberty -lib $(RTL_LIBERTY); \
    read_slang -DSYNTHESIS $(RTL_SOURCES) --top piro_logic; \
    synth -top piro_logic -flatten; \
    check -assert; \
    dfflibmap -liberty $(RTL_LIBERTY); \
    abc -liberty $(RTL_LIBERTY); \
    opt_clean -purge; \
    hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
    check -assert; \
    tee -o $(RTL_BUILD)/stat.txt stat -liberty $(RTL_LIBERTY); \
    write_verilog -noattr $(RTL_BUILD)/piro_logic.v

.PHONY: rtl rtl-synth rtl-lint reset-test rtl-check

rtl: rtl-lint rtl-synth

rtl-lint:
	verilator --lint-only -Wall -Irtl --top-module piro_logic $(RTL_SOURCES)

# Synthesis fails on a latch, a multiply driven net, a loop, a cell left unmapped or
# any warning of Yosys itself (ABC's own notes are not Yosys warnings).
rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	@test -f "$(RTL_LIBERTY)" || { echo "missing liberty $(RTL_LIBERTY)"; exit 1; }
	yosys -q -l $(RTL_BUILD)/yosys.log -p '$(RTL_YOSYS)' > /dev/null
	@! grep -E '^Warning:' $(RTL_BUILD)/yosys.log || { echo "synthesis: Yosys warnings above"; exit 1; }
	@! grep -iE 'latch inferred|multiple conflicting drivers|logic loop' $(RTL_BUILD)/yosys.log \
	    || { echo "synthesis: latch, multiple drivers or loop"; exit 1; }
	@! grep -E 'sky130_fd_sc_hd__dl|sky130_fd_sc_hd__lpflow_inputisolatch|\$$_' $(RTL_BUILD)/piro_logic.v \
	    || { echo "synthesis: latch or unmapped cell in the netlist"; exit 1; }
	@awk '$$3 == "cells" { print "cells = " $$1; print "area_um2 = " $$2; found = 1 } \
	    END { if (!found) { print "synthesis: no cell count in the statistics"; exit 1 } }' $(RTL_BUILD)/stat.txt

# Icarus prints a "sorry" note for every part select in an always_comb; it is not an error.
reset-test: $(RTL_SOURCES) verif/reset_test.sv
	@mkdir -p $(RTL_BUILD)
	@$(RTL_IVERILOG) -o $(RTL_BUILD)/reset_test.vvp -s reset_test $(RTL_SOURCES) verif/reset_test.sv \
	    2> $(RTL_BUILD)/reset_test.compile.log; status=$$?; \
	    grep -v 'sorry: constant selects' $(RTL_BUILD)/reset_test.compile.log >&2; exit $$status
	@vvp -n $(RTL_BUILD)/reset_test.vvp > $(RTL_BUILD)/reset_test.log; status=$$?; \
	    grep -E '^unknown_outputs = ' $(RTL_BUILD)/reset_test.log \
	    || { cat $(RTL_BUILD)/reset_test.log; echo "reset test printed no count"; exit 1; }; \
	    exit $$status

# decode against piro/picode.py and the walk rule, the checker against both sequences, then
# the closed-loop smoke test with and without noise; one total line at the end
rtl-check: $(RTL_SOURCES) verif/pi_decode_check.sv verif/prbs_check.sv verif/logic_smoke.sv piro/picode.py
	@mkdir -p $(RTL_BUILD)
	@$(PYTHON) -c 'import piro.picode as p; \
	    [print("%02x %01x %01x %04x" % ((c,) + p.decode(c))) for c in range(p.STEPS)]' > $(RTL_BUILD)/picode.txt
	@for top in pi_decode_check prbs_check logic_smoke; do \
	    $(RTL_IVERILOG) -o $(RTL_BUILD)/$$top.vvp -s $$top $(RTL_SOURCES) verif/$$top.sv \
	        2> $(RTL_BUILD)/$$top.compile.log; status=$$?; \
	    grep -v 'sorry: constant selects' $(RTL_BUILD)/$$top.compile.log >&2; \
	    test $$status -eq 0 || exit 1; \
	done
	@vvp -n $(RTL_BUILD)/pi_decode_check.vvp +table=$(RTL_BUILD)/picode.txt > $(RTL_BUILD)/pi_decode_check.log || exit 1
	@vvp -n $(RTL_BUILD)/prbs_check.vvp > $(RTL_BUILD)/prbs_check.log || exit 1
	@vvp -n $(RTL_BUILD)/logic_smoke.vvp > $(RTL_BUILD)/logic_smoke.log || exit 1
	@vvp -n $(RTL_BUILD)/logic_smoke.vvp +jitter=0 +noise=0 > $(RTL_BUILD)/logic_smoke_quiet.log || exit 1
	@total=0; for log in pi_decode_check prbs_check logic_smoke logic_smoke_quiet; do \
	    grep -E '^(FAIL|     )' $(RTL_BUILD)/$$log.log | sed "s/^/$$log: /"; \
	    count=$$(sed -n 's/^failures = \([0-9]*\)$$/\1/p' $(RTL_BUILD)/$$log.log); \
	    test -n "$$count" || { echo "$$log printed no failure count"; exit 1; }; \
	    echo "$$log: failures = $$count"; total=$$((total + count)); \
	done; echo "failures = $$total"
