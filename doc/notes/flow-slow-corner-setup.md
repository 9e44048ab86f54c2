# Setup misses at the slow library corner after placement

The routed logic misses setup by 11.35 ns on the 6.4 ns `clk` at the slow corner (sky130_fd_sc_hd__ss_100C_1v60), twice the -5.4 ns that the pre-placement estimate in the logic's document gives. Routing, hold at both corners and setup at the fast corner are met. The run is `signoff sim signoff/piro.toml flow --corner tt --out build/signoff/flow_flow` on the logic of revision 66afd5f.

The worst paths start at the control crossing's registers and run through the loop filter's sums into `loop_filter.phase_up` and `loop_filter.phase_down`. Synthesis maps the adders onto ripples of sky130_fd_sc_hd__fa_1 cells, and at the slow corner each carry stage costs 0.86 to 1.04 ns. Two such chains in series, with their select logic, take about 17 ns. The estimate saw the same cells but no wires and no clock tree.

Timing repair after the clock tree could not move the worst slack (898 failing endpoints). In a first run, at 40% utilisation, the repair after global routing did not move it either, and that step took 17.5 minutes of the run. Repair after global routing is therefore skipped (SKIP_INCREMENTAL_REPAIR = 1), and the routed design still meets hold at both corners (0.300 ns slow, 0.126 ns fast).

The restructured logic of revision 2a13f9c, routed in the same flow at revision a3ba7e8 (`signoff sim signoff/piro.toml flow --corner tt --out build/signoff/flow2_flow`), still misses by 12.66 ns at the slow corner, now mostly in the offset calibration's sums (the flow's document lists the endpoints). Hold and the fast corner's setup are met there too. The fix belongs to the logic. The word-rate sums must be split over more cycles or built from faster adders, and the flow is then rerun with `make flow`. Once setup is met, the repair after global routing should be enabled again.
