# Setup misses at the slow library corner after placement

The routed logic misses setup by 11.35 ns on the 6.4 ns `clk` at the slow corner (sky130_fd_sc_hd__ss_100C_1v60), twice the -5.4 ns that the pre-placement estimate in the logic's document gives. Routing, hold at both corners and setup at the fast corner are met. The run is `signoff sim signoff/piro.toml flow --corner tt --out build/signoff/flow_flow` on the logic of revision 66afd5f.

The worst paths start at the control crossing's registers and run through the loop filter's sums into `loop_filter.phase_up` and `loop_filter.phase_down`. Synthesis maps the adders onto ripples of sky130_fd_sc_hd__fa_1 cells, and at the slow corner each carry stage costs 0.86 to 1.04 ns. Two such chains in series, with their select logic, take about 17 ns. The estimate saw the same cells but no wires and no clock tree.

Timing repair after the clock tree could not move the worst slack (898 failing endpoints). In a first run, at 40% utilisation, the repair after global routing did not move it either, and that step took 17.5 minutes of the run. Repair after global routing is therefore skipped (SKIP_INCREMENTAL_REPAIR = 1), and the routed design still meets hold at both corners (0.300 ns slow, 0.126 ns fast).

The restructured logic of revision 2a13f9c, routed in the same flow at revision a3ba7e8 (`signoff sim signoff/piro.toml flow --corner tt --out build/signoff/flow2_flow`), still misses by 12.66 ns at the slow corner, now mostly in the offset calibration's sums (the flow's document lists the endpoints). Hold and the fast corner's setup are met there too. The fix belongs to the logic. The word-rate sums must be split over more cycles or built from faster adders, and the flow is then rerun with `make flow`. Once setup is met, the repair after global routing should be enabled again.

The logic of revision e2ef9f5 splits its word-rate sums, times them as two-cycle paths and leaves the full-adder cells out of synthesis, and the flow now runs the stock repair after global routing and antenna repair after detailed routing, on a 50% core (`NUM_CORES=2 signoff sim signoff/piro.toml flow --corner tt --out build/signoff/logic_flow`). After global routing and its repair, OpenSTA on `5_1_grt.odb` with the global route's parasitics gives -0.192 ns of setup slack at the slow corner, 0.368 ns of hold, and 1.975 and 0.176 ns at the fast corner. The detailed route had not finished when this was written, so this is not a routed figure.

What is left is at the outputs. The SDC gives every `clk` output 3.2 ns after the clock edge at the port, and the clock tree takes 1.57 ns of that at the slow corner. Thirteen of the fourteen failing endpoints are `trim_sign` and `trim_sign_b`, driven from the level's sign bit, which resets to one and so is a set flip-flop with a 1.25 ns clock-to-output delay, about 0.3 ns slower than a reset flip-flop with a similar load, and `trim_sign` also passes an inverter. The fourteenth is one of the phase detector's word counts at -0.02 ns. Every other output ends within 0.01 ns of its limit, because the repair stops at zero slack.

Revision bd4b543 keeps the sign bit inverted in a reset flip-flop, so that `trim_sign` comes straight from a register and `trim_sign_b` through one inverter. The logic bench gives the same lines as before, and the pre-placement estimate moved to -0.14 ns at the edge walker's far direction, whose 7-bit subtraction ABC mapped differently. That revision has not been through the flow. If the trim lines still miss, they need registers of their own beside the pins. The platform's `MATCH_CELL_FOOTPRINT = 1` keeps the repair from resizing flip-flops and output buffers to another footprint, which would be the flow's own lever.

That detailed route at 50% had not converged when the logic was merged with the training's probe offset: its first optimisation iteration still stood at 70% with 5,262 violations after 20 minutes. The flow's core went back to 30% utilisation and a density of 0.55, with both repair steps kept on, and the routed figures of that configuration come from the sign-off run.
