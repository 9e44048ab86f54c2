Deserializer: retimers, divider and demultiplexers
==================================================

The deserializer takes the eight slicer outputs, each a bit every 1.6 ns on its own interpolator phase, and hands the logic 16 data and 16 edge bits every 6.4 ns with ``word_clk``. Everything in it runs on interpolator 0's clock pair (``clk_rt`` and ``clk_rt_b``). Each slicer output is first retimed onto that clock, then one divider and eight 1:4 demultiplexers group the bits into words. Because there is only one divider, every stream is cut into words at the same clock edge, so the grouping can't depend on when reset is released (design review R2).

All storage is TSPC. The flip-flop is the usual nine-transistor positive-edge cell with a static output inverter. Its second stage pulls down harder than its third (1 um against 0.64 um), which keeps the glitch on the third stage small when the second stage discharges at the clock edge. The series pfet of the first stage that is clocked sits next to the output node, so a data change after the edge can't share charge onto it.

Retiming
--------

``clk_rt`` rises when data slicer d0 samples. Data slicer k samples k UI later (UI = 400 ps at 2.5 Gb/s), and edge slicer k samples between 0 and 1 UI ahead of data slicer k, 0.5 UI in normal operation and anywhere in that range during the margin scan. A slicer's q settles 100 to 300 ps after its own clock and then holds for the rest of the 1.6 ns cycle. The retiming clock offers an edge every 800 ps (``clk_rt`` rising at 0, ``clk_rt_b`` rising at 800 ps), and for every slicer we take the edge that leaves the most room on both sides over the whole spacing range.

.. list-table:: retiming edge per slicer (times from the rising edge of clk_rt, spacing 0 to 1 UI)
   :header-rows: 1

   * - Slicer
     - Samples at (ps)
     - Retimed on
     - At (ps)
     - Setup room, worst (ps)
     - Hold room, worst (ps)
   * - d0
     - 0
     - clk_rt_b
     - 800
     - 500
     - 900
   * - d1
     - 400
     - clk_rt
     - 1600
     - 900
     - 500
   * - d2
     - 800
     - clk_rt
     - 1600
     - 500
     - 900
   * - d3
     - 1200
     - clk_rt_b
     - 2400
     - 900
     - 500
   * - e0
     - -400 to 0
     - clk_rt_b
     - 800
     - 500
     - 500
   * - e1
     - 0 to 400
     - clk_rt
     - 1600
     - 900
     - 100
   * - e2
     - 400 to 800
     - clk_rt
     - 1600
     - 500
     - 500
   * - e3
     - 800 to 1200
     - clk_rt_b
     - 2400
     - 900
     - 100

Setup room is the time from the slowest settling of q (300 ps) to the retiming edge, and hold room the time from the edge to the earliest change of the next bit (100 ps after the next sampling instant). The retimer's own setup and hold times come off these.

Edge slicers e1 and e3 sweep a full UI, so their stable window shrinks to 1000 ps, and with edges 800 ps apart one side is left with only 100 ps whichever edge we pick. We put that 100 ps on the hold side. At 1 UI of spacing e1 samples on the same edge that retimes it (and e3 on the falling one), so the check is the usual one of a shift register: the slicer's fastest clock-to-q, about 100 ps at the fast corners, against the retimer's hold time of 20 ps or less. The other choice would put the 100 ps on the setup side at 0 spacing, where the slicer is at its slowest (300 ps at ss_cold) and the retimer needs 110 ps of setup, so it would fail there. Note that the 100 ps also has to cover the skew between the edge interpolators and interpolator 0.

Streams 1 and 2 are retimed on the rising edge that ends their cycle, stream 3 on the falling edge half a cycle after that, and stream 0 on the falling edge in the middle of its own cycle. Stream 0 therefore gets a second retimer on ``clk_rt`` so that it lines up with stream 1. The demultiplexers then take bit m of every stream, data and edge alike, on the same rising edge of ``clk_rt``, two cycles after d0 sampled it. The second retimer is placed in the deserializer level, not in the leaf.

Divider
-------

``clkdiv`` is a two-bit synchronous counter on ``clk`` (``div2`` toggles every cycle, ``div4`` toggles when ``div2`` is high). The logic releases ``rst`` with no relation to ``clk``, so the release passes through two TSPC flip-flops, and the counter only ever sees the synchronized ``rst_sync``. A release that lands on a clock edge can leave the first flip-flop undecided, and it then has a whole cycle to settle before the second one samples it. Each output is a NAND2 and an inverter gated by ``run``, the NOR2 of ``rst`` and ``rst_sync``. Both outputs are low as soon as ``rst`` rises, even with the clock stopped, and they stay low until ``rst_sync`` has cleared the counter, so they start from the cleared count without a glitch. For this ``rst`` must be high for at least two clock periods. The first rising edge of ``div2`` comes about 2.4 to 2.5 clock periods after the release.

Demultiplexer
-------------

``demux4`` shifts its stream through three flip-flops (``s0``, ``s1``, ``s2``) on every clock, and an output register of four flip-flops loads the three shifted bits and the current input in one cycle out of four. Each output flip-flop has an AOI22 in front that picks the new bit when ``load`` is high and its own output otherwise, and the port inverter restores the polarity. ``load`` is ``div2`` and ``div4``, which is high in the last cycle before ``div4`` falls, so the word is loaded by the very clock edge that drops ``div4``. Because the load is an enable on ``clk`` and not a clock of its own, there is no race between the divider and the shift register.

For example, if the output register loads on clock edge E, then ``q3`` gets the input present at E, ``q2`` the one of E-1, ``q1`` of E-2 and ``q0`` of E-3, so ``q0`` is the earliest bit. Each q changes about 100 to 200 ps before ``div4`` falls, because the flip-flop is faster than the divider's output gates. The logic samples the word on the next rising edge of ``word_clk``, two clock periods later, and the word stays put for two more periods after that edge.

Deserializer level
------------------

``top/deserializer.sp`` holds ten retimers (eight plus the extra stage on d0 and e0), the divider and eight demultiplexers. ``word_clk`` is the divider's ``div4`` and ``div2`` runs to every demultiplexer. Demultiplexer k of each kind drives bits k, 4+k, 8+k and 12+k from its ``q0``, ``q1``, ``q2`` and ``q3``, so data(4m + k) is data slicer k's bit of cycle m of the word, and edge(4m + k) is edge slicer k's bit of the same cycle, sampled ahead of data(4m + k).

The word is loaded 5 clock periods after d0 sampled its data0, and q follows that clock edge by 123 ps (ff_hot) to 244 ps (ss_cold). At 2.5 Gb/s data0 is therefore valid at the logic 8.12 to 8.24 ns after d0's sampling edge, and data15, sampled by d3 3 UI into the last cycle of the word, 2.12 to 2.24 ns after its own. The review deck below checks the 5 periods in every run, and the q delay comes from demux4_order.

The first rising edge of ``word_clk`` after a release comes before the first load, so the logic must drop the word it samples there. Every later edge carries a whole word.

Ports
-----

.. list-table:: retimer
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - d
     - input
     - slicer q
   * - clk
     - input
     - ``clk_rt`` or ``clk_rt_b``, per the retiming table
   * - q
     - output
     - retimed bit, changes about 100 to 150 ps after the rising edge of clk

.. list-table:: clkdiv
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - ``clk_rt``
   * - rst
     - input
     - high holds div2 and div4 low, released asynchronously
   * - div2
     - output
     - clk divided by 2, to the demultiplexers
   * - div4
     - output
     - clk divided by 4, to the demultiplexers and as ``word_clk``

.. list-table:: demux4
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - d
     - input
     - retimed stream
   * - clk
     - input
     - ``clk_rt``
   * - div2, div4
     - input
     - from clkdiv
   * - q3 ... q0
     - output
     - four consecutive bits, q0 the earliest, changing once per div4 period near its falling edge

.. list-table:: deserializer
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - q_d0 ... q_d3
     - input
     - data slicer outputs
   * - q_e0 ... q_e3
     - input
     - edge slicer outputs
   * - clk_rt, clk_rt_b
     - input
     - interpolator 0's clock pair from its clock buffer
   * - rst
     - input
     - divider reset from the logic
   * - data15 ... data0
     - output
     - 16 data bits in time order, data0 the earliest
   * - edge15 ... edge0
     - output
     - 16 edge bits, edge(4m + k) just ahead of data(4m + k)
   * - word_clk
     - output
     - 156.25 MHz at 2.5 Gb/s, the logic captures on its rising edge

Every block also has ``vdd`` and ``vss`` as its last two ports.

Timing at the logic
-------------------

The logic should take the word on the rising edge of ``word_clk``. The data and edge outputs change only in a short window just before ``word_clk`` falls, so at 2.5 Gb/s they are stable from 3.29 ns before the rising edge to 3.0 ns after it at every corner we ran. The figures below come from demux4_order, which measures every q of a stream whose bits toggle at every word.

.. list-table:: q change relative to the falling edge of word_clk (negative is before), 625 MHz clock
   :header-rows: 1

   * - Corner
     - Earliest (ps)
     - Latest (ps)
   * - ss_cold
     - -198
     - -133
   * - tt
     - -148
     - -110
   * - ff_hot
     - -120
     - -93

With ``word_clk`` falling two clock periods (3.2 ns) before and after its rising edges, these give the logic a setup time of 3.2 ns + 93 ps and a hold time of 3.2 ns - 198 ps at worst. At 3.2 Gb/s (800 MHz) the figures are the same within 1 ps, the half-period of word_clk is 2.5 ns, and the logic still gets at least 2.3 ns of hold.

Results
-------

All figures come from the schematic.

The retimer is driven through 50 ohm with 40 ps edges and loaded by a real demultiplexer input. Setup and hold are the offsets of the data edge from the clock edge at which clock-to-q grows by 10% (setup) or the new value is no longer taken (hold), in 10 ps steps, so a negative hold time means the data may change before the edge. The divider bench releases rst 0.2 periods before a clock edge and loads the outputs with MIM stand-ins for the demultiplexers. demux4_order drives two retimed streams through two demultiplexers on one divider, a fixed random one for the order and one whose bits toggle at every word for the q timing, and takes its words at the second to fourth rising edges of div4 after release. deserializer_power is the review deck's circuit at 0.5 UI of spacing, measured over eight periods of live data.

.. list-table:: block figures (schematic)
   :header-rows: 1

   * - Bench
     - Figures
     - Meaning
     - tt
     - ss_cold
   * - retimer_timing
     - clk_to_q_ps_1, clk_to_q_ps_0
     - clock to q for a one, for a zero (ps)
     - 92, 117
     - 114, 145
   * - retimer_timing
     - setup_ps_1, setup_ps_0
     - setup time for a one, for a zero (ps)
     - 10, 80
     - 10, 110
   * - retimer_timing
     - hold_ps_1, hold_ps_0
     - hold time for a one, for a zero (ps)
     - -50, 20
     - -70, 20
   * - clkdiv_tran
     - div2_ratio, div4_ratio
     - output period over clock period, 625 and 800 MHz
     - 2.00, 4.00
     - 2.00, 4.00
   * - clkdiv_tran
     - release_to_div2_periods_625, _800
     - release to the first rise of div2 (clock periods)
     - 2.38, 2.43
     - 2.44, 2.50
   * - clkdiv_tran
     - clk_to_div4_ps_625, clk_to_div2_ps_625
     - clock edge to div4 rising, to div2 falling (ps)
     - 268, 297
     - 356, 386
   * - clkdiv_tran
     - div2_max_in_reset_625
     - highest div2 while rst is high (V)
     - 0.0004
     - 0.0002
   * - clkdiv_tran
     - power_uw_625, power_uw_800
     - divider supply power (uW)
     - 164, 210
     - 151, 193
   * - demux4_order
     - misordered_625, misordered_800
     - words out of order, of 3 at each rate
     - 0, 0
     - 0, 0
   * - demux4_order
     - q_after_div4_fall_min_ps_625, _max_ps_625
     - q change after div4 falls (ps)
     - -148, -110
     - -198, -133
   * - demux4_order
     - q_after_clk_min_ps_625, _max_ps_625
     - q change after the loading clock edge (ps)
     - 145, 183
     - 179, 244
   * - demux4_order
     - demux4_power_uw_625, _800
     - one demultiplexer on random data (uW)
     - 115, 147
     - 100, 129
   * - deserializer_power
     - supply_power_mw
     - deserializer level at 625 MHz, random data (mW)
     - 1.19
     - 1.04
   * - deserializer_power
     - clock_drive_power_mw
     - power from the clock pair's bench sources (mW)
     - 0.26
     - 0.21

The command for every row is ``signoff sim signoff/piro.toml BENCH --corner tt`` or ``--corner ss_cold``. demux4_order was also run at ff_hot (``--corner ff_hot``), where it gave no misordered word, q changed 120 to 93 ps before div4 fell and 123 to 150 ps after the loading clock edge, and one demultiplexer took 136 uW.

Review check R2
---------------

``review_r2_order`` drives the real slicer blocks from bench clock phases (40 ps edges behind 50 ohm) and their inputs from bench sources (plus or minus 50 mV about a common mode of 0.46 vdd, each bit centred on its own sampling instant), with a fixed random pattern on the data streams and another on the edge streams. The slicers feed the deserializer level, whose outputs are loaded with a MIM capacitor of about 2 fF each as the logic's inputs. Each run sets the data-to-edge spacing and the reset release, reads the word on the second rising edge of ``word_clk`` and looks for the start cycle whose 16 data and 16 edge bits both match it. A word that matches no start is counted as misordered. The run also checks that the word was loaded 5 clock periods after d0 sampled its data0.

Each release instant is run once. The spacing only moves the retiming of the edge streams and the release only moves the divider's phase, so the spacings ride along with the release instants: 0, 0.25, 0.5, 0.75 and 1 UI at release steps 0 to 4, then 1, 0 and 1 UI at steps 5 to 7, which puts the two ends of the range, where e1 and e3 have their 100 ps, in two runs (0 UI) and three runs (1 UI). Reset is held over three clock edges and then released at 4.0 ns plus a multiple of 200 ps (step 0 lands on a rising edge of ``clk_rt``). A run of the deck takes about 3.5 minutes, which is why the full product of spacings and release instants (40 runs a corner) was not run.

.. list-table:: review_r2_order (schematic)
   :header-rows: 1

   * - Corner
     - Command
     - runs
     - words
     - misordered_words
     - load_cycles_min, load_cycles_max
   * - ss_cold
     - ``signoff sim signoff/piro.toml review_r2_order --corner ss_cold``
     - 8
     - 8
     - 0
     - 5, 5
   * - ff_hot
     - ``signoff sim signoff/piro.toml review_r2_order --corner ff_hot``
     - 8
     - 8
     - 0
     - 5, 5

In every run the word started at the same cycle (cycle 3 of the pattern), because every release in the swept period is first seen by the synchronizer at the same clock edge. An earlier version of the divider failed this check at ff_hot when reset was released one period after the first clock edge (see the note on the divider's reset release).

Power
-----

The budget for the retimers, demultiplexers and divider together is 6 mW at 625 MHz. deserializer_power runs the review deck's circuit with live random data on all eight streams and gives 1.19 mW from the deserializer's own supply at tt (1.04 mW at ss_cold). The clock pair's load is charged by the clock buffer, not by this supply, and the bench sources that stand in for it deliver 0.26 mW at tt (0.21 mW at ss_cold), which counts against the clock buffers' budget. Even with the clock load counted, the total is 1.45 mW at tt, a quarter of the budget. Most of the supply power is in the demultiplexers, about 115 uW each at tt, and the divider takes about 160 uW.

Open points
-----------

The review check covers every release instant and every spacing, but not every pair of them (8 runs a corner instead of 40). The pairs that were left out differ only in the retiming of the edge streams, which the spacings that were run already cover at each end of the range.

The 100 ps of hold room on e1 and e3 at 1 UI of spacing has been checked with bench clocks that have no skew between them. The skew between the edge interpolators and interpolator 0 comes off it directly, so the clocking level should be checked against it once it is simulated with the slicers.

The retimer's setup and hold were measured at tt and ss_cold. At ff_hot only the review deck covers them, with the real slicers.

The behavioural stand-in of the deserializer used by the lane during development takes e1 on the falling edge (with the extra stage) and e3 on the rising edge. The transistor design takes e1 on the rising edge and e3 on the falling edge, as in the retiming table, and the two give the same words, so only the stand-in's timing differs.

All storage is dynamic, so every flip-flop needs the clock running. After the clock has stopped, the first word is not valid. A 2-bit counter has no illegal state, so the divider needs no reset to recover, and the grouping stays common to all streams. The divider needs rst high for at least two clock periods.

Wire loads are estimates (``cw_*`` in each leaf) until the blocks are drawn.
