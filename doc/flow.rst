Flow
====

The logic (``rtl/``, top ``piro_logic``) goes to a routed sky130_fd_sc_hd layout through the
stock OpenROAD-flow-scripts, used where they are installed (``$FLOW_HOME``). Nothing of the flow
is copied into the project. ``flow/`` holds only what belongs to the design: ORFS's
``config.mk``, the SDC, the pin sides, the hook that runs after clock tree synthesis and the
timing script for the routed design. ``flow/run.sh`` runs ORFS from synthesis to its final
report, times the routed design at each library corner in a session of its own and prints the
figures that the specification's flow rows judge.

Running it
----------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``make flow``
     - the whole flow in ``build/flow``, then the figures
   * - ``signoff sim signoff/piro.toml flow --corner tt --out build/signoff/flow_flow``
     - the same as the ``flow`` bench, in that run folder
   * - ``PIRO_RTL=DIR make flow``
     - the flow on another copy of the logic, for example a revision taken out with
       ``git archive REV rtl | tar -x -C DIR/..``
   * - ``make flow-s2``
     - ``s2_input_delay`` at ss_hot, ss_cold, ff_cold and ff_hot, then
       ``flow/s2_input_delay.sdc`` from its figures

Every run starts clean. ORFS runs with ``NUM_CORES = 8``, because the flow is the last bench
of the sign-off run and starts as the lane runs end, and the timing sessions with two threads.
``NUM_CORES`` given in the environment takes its place, for a run beside other work
(``NUM_CORES=2 make flow``). The script stops at ORFS's final report, which extracts the route with OpenRCX. It
does not stream the GDS, because nothing here reads it, and it never calls the flow's
``make lvs``, which fails as installed.

A figure that can't be read fails the run: a missing report, a missing metric, an unparsed
slack or derate line, or a driver with a load but without parasitics (``piro/flow_report.py``).
Outputs that drive nothing, such as a full adder's unused sum, have no wire and are only
counted. ``flow/run.sh --report`` takes the timing of a finished run again without rerunning
ORFS.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 28 50

   * - Figure
     - Source
   * - ``route_violations``
     - ``detailedroute__route__drc_errors`` of the detailed route's metrics
   * - ``derate_pct``
     - the smaller of the early and late derates in the SDC that the flow wrote last
       (``6_final.sdc``), which must cover cells and nets on data and clock paths
   * - ``setup_slack_slow_ns``, ``hold_slack_slow_ns``
     - OpenSTA's worst slack over every path group, with only the slow Liberty loaded
   * - ``setup_slack_fast_ns``, ``hold_slack_fast_ns``
     - the same with only the fast Liberty loaded
   * - ``cells``, ``cell_area_um2``, ``core_area_um2``
     - ORFS's final metrics (``finish__design__instance__count__stdcell``, its area and the core
       area)
   * - ``antenna_nets``
     - ``detailedroute__antenna__violating__nets``, the router's last antenna check (judges no
       row)
   * - ``flow_cpu_s``
     - CPU time summed over the logs of every ORFS step

Each timing session reads ``6_final.odb``, the final SDC with clocks propagated, and the
OpenRCX extraction ``6_final.spef``. The extraction uses the platform's single rule set, so
both corners see nominal wires, and the corners differ in their Liberty only.

Floorplan and corners
---------------------

Synthesis reads the SystemVerilog with ORFS's slang front end, flattens it and maps it at a
6.4 ns target. Adders are left to ABC with the flow's Kogge-Stone carry map and are not mapped
to the library's full-adder cells (``ADDER_MAP_FILE`` empty), because an extracted full adder
ripples its carry at about 0.9 ns a bit at the slow corner and ABC can't rework it. The core
is square, at 30% utilisation with a 4 um margin, and global placement aims at a density of
0.55. A core at 50% and 0.65 was tried with the word-rate logic: it has half the tap cells and
shorter wires, but the router's first pass left 5,555 violations and its first optimisation
iteration had not finished after half an hour on two threads, so the core stays where the route
converged before. The deserializer inputs, ``clk``, ``limit``, ``rst_n`` and
``ana_rst`` are placed on the left edge, towards the deserializer, and the APB port on the right.
The analog control outputs are left to the pin placer.

.. list-table::
   :header-rows: 1
   :widths: 12 38 50

   * - Corner
     - Liberty
     - Why
   * - slow
     - ``sky130_fd_sc_hd__ss_100C_1v60``
     - lower supply and near the temperature of the lane's ss_hot (1.71 V, 105 C)
   * - fast
     - ``sky130_fd_sc_hd__ff_n40C_1v95``
     - higher supply than the lane's ff_cold (1.89 V, -40 C)

Both corners are repaired together (``CORNERS = slow fast``) with a hold margin of 0.1 ns.
Timing is not repaired by the stock step after clock tree synthesis. Instead
``flow/post_cts.tcl`` sets ``::clock_tree_built``, reads the SDC again, propagates the clocks,
repairs setup and hold and legalises the placement. The stock repair after global routing and
the stock antenna repair after detailed routing both run. The router's last antenna check is
printed as ``antenna_nets``. The detailed router stops after 16 iterations instead of 64,
twice what the route has needed.

Constraints
-----------

The SDC is ``flow/piro_logic.sdc``. It reads ``flow/s2_input_delay.sdc`` and
``flow/word_rate.sdc``.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Item
     - Value
     - Reason
   * - ``clk``
     - 6.4 ns
     - 156.25 MHz recovered clock
   * - ``pclk``
     - 20 ns
     - 50 MHz APB clock
   * - between ``clk`` and ``pclk``
     - ``set_max_delay 6.4 -ignore_clock_latency``, no hold check
     - each crossing holds its bundle for the two synchroniser stages of the handshake, so a
       bundle bit must only settle within a cycle of the faster clock
   * - ``data``, ``edge_bits``
     - -max 3.138 ns, -min 3.047 ns against ``clk``
     - measured in ngspice (below)
   * - APB inputs
     - -max 8.0 ns, -min 0 against ``pclk``
     - 40% of the period for the bus master and its wires, and no hold credit
   * - ``prdata``, ``pready``, ``ana_rst``
     - -max 8.0 ns, -min 0 against ``pclk``
     - 40% of the period for the wires and the receiver's setup
   * - other outputs
     - -max 3.2 ns, -min 0 against ``clk``
     - half a period for the wires to the interpolators, the codes and the word's receiver
   * - word-rate registers
     - ``set_multicycle_path 2 -setup`` and ``1 -hold`` within each group
     - each group loads in only one of the word's two cycles (the logic's document, section
       Timing), so a path between two of its registers has two periods. A register is found by
       its own name or by the net it drives, since synthesis may give the cell a generated name
   * - ``rst_n``, ``limit``
     - false path
     - asynchronous, each enters through a two-flop synchroniser
   * - drivers
     - ``inv_2`` on the deserializer bits and ``limit``, ``buf_2`` on the others
     - about the drive of demux4's output inverter
   * - loads
     - 20 fF on every output
     - about 150 um of wire and one gate
   * - derate
     - ``-early 0.95``, ``-late 1.05``
     - 5% on cells and nets at both corners, as the specification asks

Deserializer input delays
-------------------------

demux4 loads its outputs on the retiming clock edge that also makes ``div4`` fall, and the
logic captures them on the next rise of its ``clk``, which is ``div4`` itself. An output
therefore changes about half a clock period after the rise that the logic times it from, and
the logic has the other half to capture it.

``benches/s2_input_delay.sp`` measures that delay with the clock path included. Two bench
phases drive a ``clk_rx`` each, standing in for interpolator 0's output stage as in
``clk_buf_drive``, and the two ``clk_buf`` retiming buffers of the clocking level. They clock
the whole deserializer of ``top/deserializer.sp``: ten retimers, the divider and eight
demultiplexers. Every output carries one flip-flop input (about 2 fF) and ``word_clk`` one
root clock buffer. The slicer outputs repeat 00001111, so bits four apart differ and every
output changes at every word. Over words 3 to 5 after the release of the divider's reset, each
of the 32 outputs is timed from the ``word_clk`` rise before its change, both ways, at half
the supply. A change outside its word, or a missing one, is counted and fails the generator.

.. list-table:: delay from the rise of ``clk`` at the logic's pin to an output change (schematic)
   :header-rows: 1
   :widths: 16 16 16 20

   * - Corner
     - Min (ns)
     - Max (ns)
     - ``clk`` high (ns)
   * - ss_hot
     - 3.064
     - 3.109
     - 3.260
   * - ss_cold
     - 3.047
     - 3.110
     - 3.238
   * - ff_cold
     - 3.102
     - 3.138
     - 3.218
   * - ff_hot
     - 3.105
     - 3.136
     - 3.231

Runs: ``signoff sim signoff/piro.toml s2_input_delay --corner C --out build/signoff/flow_s2_C``
for each corner, with the deserializer's blocks as committed at revision 66afd5f and the bench
as committed beside this document. A run
at tt, with a longer window of six words and 5 ps steps, gave 3.087 to 3.123 ns.

The outputs change 0.1 to 0.2 ns before ``div4`` falls, because ``div4`` carries the eight
demultiplexers and its wire while each output drives only its own wire. The spread is small
because both paths start at the same retiming edge, so process and temperature move them
together. The fast corners give the largest delay and ss_cold the smallest, so the SDC takes
the largest maximum and the smallest minimum over all four corners rather than the maximum
from the slow ones and the minimum from the fast ones. ``piro/flow_s2.py`` writes
``flow/s2_input_delay.sdc`` from the four run logs and fails if a corner or a figure is
missing.

The delays count from ``clk`` at the logic's pin, where they were measured, and not from the
mean arrival at the registers. OpenSTA then adds the logic's own clock tree to the capture.
The paths have about 3 ns of slack either way (the half period less the tree), far beyond the
error of the estimated wire loads in the deserializer's schematic, so no margin is added.

Results
-------

The latest run is ``NUM_CORES=3 signoff sim signoff/piro.toml flow --corner tt --out
build/signoff/flow`` on revision e4c1192, which is the logic of CI's run of 432c571 with the
word-rate groups that find a register by the net it drives. It ran on three threads beside
other simulations (load average 6 to 7 on 8 cores). Wires are the flow's OpenRCX extraction of
the route.

.. list-table:: revision e4c1192, routed
   :header-rows: 1
   :widths: 30 16 16 38

   * - Row
     - Figure
     - Limit
     - State
   * - ``flow.route_violations``
     - 0
     - at most 0
     - met, with 0 antenna nets
   * - ``flow.derate_pct``
     - 5
     - at least 5
     - in the SDC
   * - ``flow.setup_slack_slow_ns``
     - 0.113
     - at least 0
     - met
   * - ``flow.hold_slack_slow_ns``
     - 0.305
     - at least 0
     - met
   * - ``flow.setup_slack_fast_ns``
     - 2.050
     - at least 0
     - met
   * - ``flow.hold_slack_fast_ns``
     - 0.128
     - at least 0
     - met

The design has 16,049 cells in 124,650 um2 of cell area on a core of 350,520 um2. Before this
run, the routed logic of CI's run of 432c571 missed setup at the slow corner by 2.02 ns, because
bit 13 of the loop filter's integral had a generated name and so fell out of its word-rate group
(see the note on the word-rate register names). The closest endpoints are now the analog control
outputs, whose 3.2 ns include the clock tree's insertion delay at the slow corner, and the repair
after global routing left them at -0.06 ns before detailed routing.

Run time
~~~~~~~~

The run above took 2,559 s of wall time and 6,541 CPU s. In CI's run of 432c571, with eight
threads, the flow took 1,961 s of wall time and 7,109 CPU s, of which detailed routing with its
antenna repair is the larger part. The ``flow`` bench keeps ``minutes = 98``.

Not covered
-----------

The flow streams no GDS, and no DRC or LVS is run on the layout. The extraction uses the
platform's nominal rules at both corners, not the max and min RC corners. The S2 delays come
from the deserializer's schematic with its estimated wire loads.
