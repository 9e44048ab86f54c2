Clocking: receivers, phase interpolators and clock buffers
==========================================================

The clocking level turns the bench's eight 625 MHz phases into the eight sampling clocks of the slicers and the retiming clock pair. Each bench phase ``ck_k`` goes through its own ``clk_rx``, and the eight restored phases ``ph_k`` feed four phase interpolators. Interpolators 0 and 1 take the data code, interpolators 2 and 3 the edge code. Interpolators 1 and 3 see the phases rotated by two (their ``ph_k`` is ``ck_(k+2)``), so at the same code they sit 400 ps (1 UI at 2.5 Gb/s) after interpolators 0 and 2. Every interpolator output drives its slicer through its own ``clk_buf``, and interpolator 0's outputs also drive ``clk_rt`` and ``clk_rt_b`` through two more buffers.

.. list-table:: sampling clocks (T = 4/bit_rate, 1.6 ns at 2.5 Gb/s)
   :header-rows: 1

   * - Clock
     - Source
     - Rises after clk_d0 at equal codes
   * - clk_d0, clk_d2
     - interpolator 0, out_p and out_n
     - 0, T/2
   * - clk_d1, clk_d3
     - interpolator 1, out_p and out_n
     - T/4, 3T/4
   * - clk_e0, clk_e2
     - interpolator 2, out_p and out_n
     - 0, T/2
   * - clk_e1, clk_e3
     - interpolator 3, out_p and out_n
     - T/4, 3T/4
   * - clk_rt, clk_rt_b
     - interpolator 0, out_p and out_n
     - 0, T/2, behind a 150 fF tree

With the data code 16 steps (half a UI) above the edge code, every edge clock rises half a UI before its data clock.

Receiver
--------

``clk_rx`` is two inverters. The input inverter is small, so the bench line sees little load, and the output inverter drives eight multiplexer inputs (two in each interpolator) and about 150 um of wire. Both have Wp = 2.2 Wn, which keeps the rise and fall delays within 3 ps of each other, so the 50% duty cycle of the bench phase survives.

Phase interpolator
------------------

The interpolator has two equal cores on the same selects and weights. Core p takes ``ph_k`` and makes ``out_p``, core n takes ``ph_(k+4)`` and makes ``out_n``. Only rising edges are used downstream (slicers, retimers and divider), so ``out_n`` rises exactly half a period after ``out_p`` whatever the duty cycle of either core. Our first design had one core and a splitter, and its ``out_n`` came 125 ps late at ss_cold (see the note on the interpolator's late out_n).

In each core, four tristate inverters select one even phase onto the node ``slow_even`` and four select one odd phase onto ``slow_odd``. They are weak on purpose (0.6 um n, 2.2 um p, in series with the select devices), so these two nodes move with edges several times longer than the 200 ps spacing of the phases. Sixteen unit tristate inverters then drive the mixing node ``mix``, unit j from ``slow_odd`` when ``weight[j]`` is set and from ``slow_even`` when it is clear. A restoring inverter and an output inverter follow. The unit pfets are 2.5 times the nfets. The ratio sets how the delay curve bends inside a segment, and a stronger or weaker pfet trades INL at tt against INL at ss_cold, so we chose it from short runs of a few ratios at both corners.

The logic drives the interpolator with the following code mapping. For a code c from 0 to 127 the segment is s = c div 16 and the fraction f = c mod 16. The output mixes ``ph_s`` and ``ph_(s+1 mod 8)``, with weight f/16 on the later one.

.. list-table:: code mapping
   :header-rows: 1

   * - Segment s
     - sel_even (one-hot index)
     - sel_odd (one-hot index)
     - Units on the odd phase, n
   * - even
     - s/2
     - s/2
     - f
   * - odd
     - ((s+1)/2) mod 4
     - (s-1)/2
     - 16 - f

The logic drives every select and weight line together with its complement, and the interpolator has no decoding or inverters of its own. The file writes the repeated parts once, as ``pi_leg`` (one multiplexer input), ``pi_unit`` (one interpolator unit) and ``pi_core`` (four even and four odd legs, sixteen units and the output inverters), and ``pi`` holds the two cores.

``weight`` is the thermometer code of n (the lowest n units, ``weight = 2^n - 1``). For example code 37 is segment 2 with f = 5, so ``sel_even[1]`` selects ph2, ``sel_odd[1]`` selects ph3, and ``weight = 0x001F`` puts five units on ph3. Code 21 is segment 1 with f = 5, so ph1 and ph2 are selected and 11 units sit on ph1 (``weight = 0x07FF``). ``out_p`` rises about c x T/128 after code 0's edge. The logic walks every change one step at a time, so a select only changes in the step where its side carries no unit, and the walk bench below checks that no clock edge is lost or gained.

Clock buffer
------------

``clk_buf`` is two inverters with a fan-out of about four, sized for the retiming tree. The 15 fF that a slicer's clock input presents (the gates of the 7.5 um tail and the two precharge devices) was checked against a real slicer in ``clk_buf_drive``, where the slicer and a 15 fF MIM capacitor give delays within 1 ps. Counting the clock gates of eight retimers, eight demultiplexers and the divider gives about 340 fF if they all sit on ``clk_rt``, against the 150 fF that the buffer was sized for, so the bench also reports 340 fF.

Interpolator 0 drives two buffer inputs on each output and the others one. The clocking level gives each output of interpolators 1 to 3 an unloaded ``clk_buf`` as a matching load, which took clk_d0 and clk_d2 from 12 ps late to equal with the rest (see the note on the unequal load).

Ports
-----

.. list-table:: clk_rx
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ck
     - in
     - bench clock phase, full-swing CMOS
   * - out
     - out
     - restored phase, non-inverting

.. list-table:: pi
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ph7 ... ph0
     - in
     - eight phases, ph_k rising k x T/8 after ph0
   * - sel_even3 ... sel_even0
     - in
     - one-hot select of ph_(2i), CMOS level
   * - sel_even_b3 ... sel_even_b0
     - in
     - complement of sel_even
   * - sel_odd3 ... sel_odd0
     - in
     - one-hot select of ph_(2i+1), CMOS level
   * - sel_odd_b3 ... sel_odd_b0
     - in
     - complement of sel_odd
   * - weight15 ... weight0
     - in
     - thermometer weight, 1 puts unit j on the odd phase
   * - weight_b15 ... weight_b0
     - in
     - complement of weight
   * - out_p
     - out
     - interpolated clock
   * - out_n
     - out
     - rises T/2 after out_p

.. list-table:: clk_buf
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in
     - in
     - interpolator output
   * - out
     - out
     - slicer or retiming clock, non-inverting

.. list-table:: clocking
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ck0 ... ck7
     - in
     - bench phases at bit_rate/4
   * - dsel_even3..0, dsel_even_b3..0, dsel_odd3..0, dsel_odd_b3..0, dweight15..0, dweight_b15..0
     - in
     - data code and its complements, for interpolators 0 and 1
   * - esel_even3..0, esel_even_b3..0, esel_odd3..0, esel_odd_b3..0, eweight15..0, eweight_b15..0
     - in
     - edge code and its complements, for interpolators 2 and 3
   * - clk_d0 ... clk_d3
     - out
     - data slicer clocks
   * - clk_e0 ... clk_e3
     - out
     - edge slicer clocks
   * - clk_rt, clk_rt_b
     - out
     - retimer, demultiplexer and divider clocks

``vdd`` and ``vss`` come last on every block except the clocking level, which lists them first (see the note on the clocking level's supply port).

Figures
-------

Every figure below comes from the schematic, with junction areas and the estimated wire loads, and from the command in its row. Every bench drives the phases from bench sources through 50 ohm with 50 ps edges and takes the period from ``bit_rate``. Powers are at 625 MHz.

.. list-table:: clk_rx (signoff sim signoff/piro.toml clk_rx_delay --corner CORNER)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - delay, rising (ps)
     - 121
     - 148
   * - delay, falling (ps)
     - 124
     - 151
   * - output duty cycle (%)
     - 50.2
     - 50.2
   * - output rise, 10% to 90% (ps)
     - 105
     - 127
   * - power per receiver (mW)
     - 0.21
     - 0.18

.. list-table:: pi (signoff sim signoff/piro.toml pi_linearity --corner CORNER)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - delay at code 0, ck0 at the source to out_p (ps)
     - 663
     - 825
   * - step, smallest and largest (ps)
     - 8.7, 14.7
     - 7.8, 14.7
   * - DNL, largest (LSB of T/128)
     - 0.30
     - 0.37
   * - INL, largest, mean removed (ps)
     - 6.2
     - 7.8
   * - out_n rise minus out_p rise minus T/2, largest over codes (ps)
     - 0.1
     - 2.5
   * - out_p duty cycle at code 0 (%)
     - 47.1
     - 51.2
   * - power per interpolator (mW)
     - 0.80
     - 0.66

The linearity bench runs all 128 codes with ``alterparam``, each on the second clock cycle, because the slow nodes don't settle within half a period and the first cycle is not the steady state (see the note on the first cycle). The receivers in front of the interpolator each carry 24 fF of MIM for the three other interpolators, and each output drives a ``clk_buf`` into 15 fF.

.. list-table:: clk_buf (signoff sim signoff/piro.toml clk_buf_drive --corner CORNER)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - delay into a slicer, rising (ps)
     - 98
     - 123
   * - rise into a slicer, 10% to 90% (ps)
     - 40
     - 43
   * - delay into 150 fF, rising (ps)
     - 146
     - 194
   * - rise into 150 fF, 10% to 90% (ps)
     - 118
     - 167
   * - rise into 340 fF, 10% to 90% (ps)
     - 340
     - 349
   * - power into a slicer (mW)
     - 0.12
     - 0.13
   * - power into 150 fF (mW)
     - 0.40
     - 0.43

The buffer input is driven by a ``clk_rx``, whose output stage is close to the interpolator's.

.. list-table:: clocking (signoff sim signoff/piro.toml clocking_skew --corner CORNER)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - ck0 rising at the bench source to clk_d0 rising at its slicer, code 0 (ps)
     - 745
     - 915
   * - clk_rt after clk_d0 (ps)
     - 47
     - 68
   * - largest deviation of clk_d0..3 and clk_e0..3 from their slots, codes 0 (ps)
     - 0.01
     - 0.16
   * - largest error of the half-UI edge-to-data spacing, data code 16, edge code 0 (ps)
     - 0.4
     - 0.8
   * - power of the clocking level (mW)
     - 7.3
     - 6.4

The slicer inputs are 15 fF of MIM each and ``clk_rt`` and ``clk_rt_b`` 150 fF each. The half-UI error of 0.4 ps at tt is from the interpolator that still had its own complement inverters. With the complements driven by the bench's sources, as the logic now drives them, the same run gives 0.006 ps, and the delay, skew and power stay within 0.01 ps and 0.003 mW of the table. We think the minimum-size inverters let the select gates' coupling move the complement lines a little. The 7.3 mW at tt is the whole level (8 receivers, 4 interpolators, 16 buffers), against the 32 mW that the budget gives the receivers, interpolators and buffers together.

Interpolator walk (review R7)
-----------------------------

``review_r7_walk`` runs interpolator 0, its buffers and the divider (``clkdiv``, with its real clock input on ``clk_rt``) while the code walks from 14 to 34, one step every four clock cycles. The walk crosses the even-select change at code 16 and the odd-select change at code 32. The bench drives every select and weight and its complement as a logic output (1 kohm, 50 ps edges), and each step lands 350 ps after a ck0 edge, while the slow nodes are switching. The divider's reset is released after six cycles. Edges are counted over a window of exactly 80 clock cycles that starts half a cycle before a div4 edge.

.. list-table:: walk (signoff sim signoff/piro.toml review_r7_walk --corner CORNER)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - clk_rt rising edges, expected and counted
     - 80, 80
     - 80, 80
   * - div2 rising edges, expected and counted
     - 40, 40
     - 40, 40
   * - div4 rising edges, expected and counted
     - 20, 20
     - 20, 20
   * - narrowest high pulse on out_p (ps)
     - 739
     - 810
   * - narrowest low pulse on out_p (ps)
     - 847
     - 780

Open items
----------

The skew figures come from a schematic without mismatch, so they say nothing yet about the 20 ps budget between interpolators, which mismatch and layout will use. A mismatch run of ``clocking_skew`` is still to be done. The retiming tree may present about 340 fF rather than 150 fF, and ``clk_rt`` then rises in about 340 ps. The INL inside a segment is set by the pfet-to-nfet ratio of the units and moves with the corner, and the fast corners have not been run yet. The linearity bench takes about 23 minutes a corner with its 4 ps step (128 codes of 4 to 5 ns each). A 10 ps step gave the same delays to within 0.2 ps for codes 0 to 16 in a short ngspice run at tt, and cuts the time by about a third.
