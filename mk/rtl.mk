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

# Pre-placement timing estimate. Synthesis follows the stock flow (Kogge-Stone carry map,
# ABC speed script, tt library), then OpenROAD repairs the netlist without placement and
# reports setup at the slow library corner with a 5% late derate and hold at the fast one
# with a 5% early derate. Clocks are ideal and wires have no load, so the figures leave out
# the clock tree and routing.
RTL_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
RTL_ORFS := /opt/orfs/flow
RTL_TIMING ?= build/rtl/timing
RTL_PERIOD_NS := 6.4
RTL_PERIOD_PS := 6400
RTL_PCLK_NS := 20.0
RTL_DONT_USE := sky130_fd_sc_hd__probe_p_8 sky130_fd_sc_hd__probec_p_8 sky130_fd_sc_hd__lpflow_*

# The stock flow maps adders to the library's full-adder cells unless ADDER_MAP_FILE is
# empty. Those ripple at about 0.8 ns a bit at the slow corner, so the estimate leaves them
# out by default; RTL_ADDER_CELLS=1 puts them in.
RTL_ADDER_CELLS ?= 0

# The period goes to ABC as the flow passes it, but the speed script has no {D} in it, so
# ABC maps without a delay target and lets every path grow to the slowest one.
define RTL_ADDER_MAP
extract_fa
techmap -map $(RTL_ORFS)/platforms/sky130hd/cells_adders_hd.v
techmap
opt -fast -purge
endef

define RTL_TIMING_YOSYS
read_liberty -lib $(RTL_LIBERTY)
read_slang -DSYNTHESIS $(RTL_SOURCES) --top piro_logic
synth -top piro_logic -flatten -run :fine -extra-map $(RTL_ORFS)/platforms/common/lcu_kogge_stone.v
synth -top piro_logic -flatten -run fine: -extra-map $(RTL_ORFS)/platforms/common/lcu_kogge_stone.v
$(if $(filter 1,$(RTL_ADDER_CELLS)),$(RTL_ADDER_MAP))
dfflibmap -liberty $(RTL_LIBERTY) $(addprefix -dont_use ,$(RTL_DONT_USE))
opt
abc -script $(RTL_ORFS)/scripts/abc_speed.script -liberty $(RTL_LIBERTY) $(addprefix -dont_use ,$(RTL_DONT_USE)) -constr $(RTL_TIMING)/abc.constr -D $(RTL_PERIOD_PS)
setundef -zero
rename -wire -suffix _reg t:*df*
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_4 A X
check -assert -mapped
write_verilog -noattr -noexpr -nohex -nodec $(RTL_TIMING)/piro_logic.v
endef

# one session a corner: CORNER (setup or hold) and LIB from the environment
define RTL_TIMING_OPENROAD
read_lef $(RTL_ORFS)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $(RTL_ORFS)/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef
read_liberty $$::env(LIB)
read_verilog $(RTL_TIMING)/piro_logic.v
link_design piro_logic
create_clock -name clk -period $(RTL_PERIOD_NS) [get_ports clk]
create_clock -name pclk -period $(RTL_PCLK_NS) [get_ports pclk]
set_clock_groups -asynchronous -group clk -group pclk
source flow/word_rate.sdc
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [all_inputs]
set_load 0.005 [all_outputs]
source $(RTL_ORFS)/platforms/sky130hd/setRC.tcl
set_timing_derate -late 1.05
set_timing_derate -early 0.95
foreach cell {$(RTL_DONT_USE)} { set_dont_use [get_lib_cells */$$cell] }
repair_design
repair_timing -setup -repair_tns 100
if {$$::env(CORNER) eq "hold"} { repair_timing -hold }
foreach clock {clk pclk} {
  set path [find_timing_paths -path_group $$clock -path_delay [expr {$$::env(CORNER) eq "hold" ? "min" : "max"}] -sort_by_slack]
  set slack [expr {[llength $$path] ? [get_property [lindex $$path 0] slack] : "none"}]
  puts [format "%s_%s_slack_ns = %s" $$clock $$::env(CORNER) $$slack]
}
if {$$::env(CORNER) eq "setup"} {
  puts "setup_tns_ns = [total_negative_slack -max]"
  report_checks -path_delay max -group_path_count 2000 -endpoint_path_count 1 -format end > $(RTL_TIMING)/setup_endpoints.txt
  report_checks -path_delay max -group_path_count 3 -fields {fanout} > $(RTL_TIMING)/setup_paths.txt
} else {
  puts "hold_tns_ns = [total_negative_slack -min]"
  report_checks -path_delay min -group_path_count 3 > $(RTL_TIMING)/hold_paths.txt
}
puts "failing_endpoints = [sta::endpoint_violation_count [expr {$$::env(CORNER) eq "hold" ? "min" : "max"}]]"
endef

.PHONY: rtl-timing

# The scripts are written when the recipe is expanded, so the folder must exist before.
$(RTL_TIMING):
	@mkdir -p $@

rtl-timing: $(RTL_SOURCES) | $(RTL_TIMING)
	@for lib in $(RTL_LIBERTY) $(RTL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib $(RTL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib; do \
	    test -f "$$lib" || { echo "missing liberty $$lib"; exit 1; }; done
	@printf 'set_driving_cell sky130_fd_sc_hd__buf_1\nset_load 5\n' > $(RTL_TIMING)/abc.constr
	$(file > $(RTL_TIMING)/synth.ys,$(RTL_TIMING_YOSYS))
	$(file > $(RTL_TIMING)/estimate.tcl,$(RTL_TIMING_OPENROAD))
	yosys -q -l $(RTL_TIMING)/yosys.log -s $(RTL_TIMING)/synth.ys > /dev/null
	@CORNER=setup LIB=$(RTL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib openroad -no_init -no_splash -exit $(RTL_TIMING)/estimate.tcl \
	    > $(RTL_TIMING)/ss_100C_1v60.log 2>&1 || { tail -n 20 $(RTL_TIMING)/ss_100C_1v60.log; exit 1; }
	@CORNER=hold LIB=$(RTL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib openroad -no_init -no_splash -exit $(RTL_TIMING)/estimate.tcl \
	    > $(RTL_TIMING)/ff_n40C_1v95.log 2>&1 || { tail -n 20 $(RTL_TIMING)/ff_n40C_1v95.log; exit 1; }
	@for corner in ss_100C_1v60 ff_n40C_1v95; do \
	    grep -E '^(Error|\[ERROR)' $(RTL_TIMING)/$$corner.log && exit 1; \
	    grep -E ' = ' $(RTL_TIMING)/$$corner.log | sed "s/^/$$corner: /"; \
	    grep -q '^failing_endpoints = ' $(RTL_TIMING)/$$corner.log || { echo "$$corner: no slack figures"; exit 1; }; \
	done
	@awk '/^max_delay\/setup group clk/ { on = 1 } on && /VIOLATED/ { name = $$1; sub(/_reg\/D$$/, "", name); \
	    gsub(/\[[0-9]+\]/, "", name); if (!(name in worst)) { worst[name] = $$(NF - 1); order[++count] = name } ends[name]++ } \
	    END { for (i = 1; i <= count; i++) printf "%8s %4d %s\n", worst[order[i]], ends[order[i]], order[i] }' \
	    $(RTL_TIMING)/setup_endpoints.txt > $(RTL_TIMING)/setup_groups.txt
	@echo "failing registers, worst first: $(RTL_TIMING)/setup_groups.txt"

# Side-by-side check of a restructuring: the smoke test runs the logic of revision
# RTL_REFERENCE beside the present logic on the same inputs and counts the clock edges at
# which any output differs. The reference modules are renamed with a prefix.
RTL_REFERENCE ?= HEAD
RTL_EQUIV := build/rtl/equiv
RTL_OUTPUTS := prdata pready rx_word word_clk word_valid lock trained err_flags ana_rst fast cal \
    ctle ctle_b vga vga_b dsel_even dsel_even_b dsel_odd dsel_odd_b dweight dweight_b esel_even \
    esel_even_b esel_odd esel_odd_b eweight eweight_b trim_lvl trim_sign trim_sign_b slice_lvl slice_sign_b \
    edge_code_o data_code_o
RTL_INPUTS := rst_n clk data edge_bits limit pclk psel penable pwrite paddr pwdata
rtl_comma := ,

define RTL_EQUIV_INSERT
  piro_logic dut (.*);
$(foreach port,$(RTL_OUTPUTS),  wire [$$bits($(port))-1:0] reference_$(port);
)  reference_piro_logic reference ($(subst $(eval) ,$(rtl_comma) ,$(foreach port,$(RTL_INPUTS),.$(port)($(port))) $(foreach port,$(RTL_OUTPUTS),.$(port)(reference_$(port)))));
  int equiv_mismatches = 0;
  always @(negedge clk or negedge pclk)
    if ({$(subst $(eval) ,$(rtl_comma) ,$(RTL_OUTPUTS))} !== {$(subst $(eval) ,$(rtl_comma) ,$(addprefix reference_,$(RTL_OUTPUTS)))}) begin
      equiv_mismatches++;
      if (equiv_mismatches <= 5) $$display("MISMATCH at %0t", $$time);
    end
  final $$display("equiv_mismatches = %0d", equiv_mismatches);
endef

.PHONY: rtl-equiv

$(RTL_EQUIV):
	@mkdir -p $@/reference

rtl-equiv: $(RTL_SOURCES) verif/logic_smoke.sv | $(RTL_EQUIV)
	@rm -f $(RTL_EQUIV)/reference/*.sv $(RTL_EQUIV)/equiv.vvp
	@files=$$(git ls-tree --name-only $(RTL_REFERENCE) rtl/ | grep '\.sv$$') || exit 1; \
	    test -n "$$files" || { echo "no logic at $(RTL_REFERENCE)"; exit 1; }; \
	    for file in $$files; do git show $(RTL_REFERENCE):$$file > $(RTL_EQUIV)/reference/$${file#rtl/} || exit 1; done; \
	    for name in $$(sed -n 's/^module \([a-z_0-9]*\).*/\1/p' $(RTL_EQUIV)/reference/*.sv); do \
	        sed -i -E "s/\b$$name\b/reference_$$name/g" $(RTL_EQUIV)/reference/*.sv; done
	$(file > $(RTL_EQUIV)/insert.sv,$(RTL_EQUIV_INSERT))
	@awk -v insert=$(RTL_EQUIV)/insert.sv '/^  piro_logic dut \(\.\*\);$$/ { while ((getline line < insert) > 0) print line; found = 1; next } \
	    { sub(/^module logic_smoke;/, "module equiv_smoke;"); print } END { if (!found) exit 1 }' \
	    verif/logic_smoke.sv > $(RTL_EQUIV)/equiv_smoke.sv || { echo "no instance to pair in the smoke test"; exit 1; }
	@$(RTL_IVERILOG) -o $(RTL_EQUIV)/equiv.vvp -s equiv_smoke $(RTL_SOURCES) $(RTL_EQUIV)/reference/*.sv $(RTL_EQUIV)/equiv_smoke.sv \
	    2> $(RTL_EQUIV)/compile.log; status=$$?; grep -v 'sorry: constant selects' $(RTL_EQUIV)/compile.log >&2; exit $$status
	@vvp -n $(RTL_EQUIV)/equiv.vvp > $(RTL_EQUIV)/noise.log || exit 1
	@vvp -n $(RTL_EQUIV)/equiv.vvp +jitter=0 +noise=0 > $(RTL_EQUIV)/quiet.log || exit 1
	@total=0; for log in noise quiet; do \
	    count=$$(sed -n 's/^equiv_mismatches = \([0-9]*\)$$/\1/p' $(RTL_EQUIV)/$$log.log); \
	    test -n "$$count" || { echo "$$log printed no mismatch count"; exit 1; }; \
	    echo "$$log: equiv_mismatches = $$count"; total=$$((total + count)); done; \
	    echo "equiv_mismatches = $$total"; test $$total -eq 0

# Flip-flops and cells of each module, from a synthesis that keeps the hierarchy (the tt
# library, as rtl-synth). A module used twice with the same parameters is counted once.
RTL_MODULES ?= build/rtl/modules

RTL_MODULES_YOSYS := read_liberty -lib $(RTL_LIBERTY); \
    read_slang -DSYNTHESIS $(RTL_SOURCES) --top piro_logic --keep-hierarchy; \
    synth -top piro_logic; \
    dfflibmap -liberty $(RTL_LIBERTY); \
    abc -liberty $(RTL_LIBERTY); \
    opt_clean -purge; \
    tee -q -o $(RTL_MODULES)/stat.json stat -json -liberty $(RTL_LIBERTY)

.PHONY: rtl-modules

rtl-modules: $(RTL_SOURCES)
	@mkdir -p $(RTL_MODULES)
	@yosys -q -l $(RTL_MODULES)/yosys.log -p '$(RTL_MODULES_YOSYS)' > /dev/null
	@$(PYTHON) -c 'import json, sys; \
	    modules = json.load(open(sys.argv[1]))["modules"]; \
	    count = lambda cells, part: sum(n for c, n in cells.items() if c.startswith("sky130") and part in c); \
	    [print("%-48s %6d flip-flops %7d cells" % (name.strip("\\").replace("$$", " "), \
	        count(m["num_cells_by_type"], "__df"), count(m["num_cells_by_type"], ""))) \
	        for name, m in sorted(modules.items())]' $(RTL_MODULES)/stat.json
