Lane bench
==========

The lane bench runs the whole receiver on transistors at one corner and checks that one PRBS7
period comes out of the deserializer as it was sent. It is the fitting script's lane mode,
``python3 -m piro.fit lane``, which signoff runs as the command bench ``lane`` with every leaf
block in its ``cell`` list. The script reads the corner from signoff's environment, builds its
decks around ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` in the corner's own folder, and fails
when a parameter is missing or a simulation fails.

Stimulus
--------

The photodiode is a current source with ``c_pd`` across it, its cathode on the supply and its
anode on the bond wire (``l_bond`` with 0.5 ohm in series) into ``rx_pad``. The current holds
``iph_avg`` at t = 0, so the operating point and the DCOC capacitor start at the average. One
bit later it sends 16 lead-in bits (the end of the PRBS7 period), one whole period of 127 bits
and 8 more bits, swinging ``iph_pp`` around ``iph_avg`` with 40 ps edges. Eight clock phases at
a quarter of ``bit_rate`` come from pulse sources with 50 ps edges behind 50 ohm each, phase k
delayed by k/8 of the clock period. The 20 uA reference current is drawn from the lane's own
supply, and every block hangs on the one source ``vdd_ip``, so the energy per bit counts all of
the IP. The reset of the divider is released at 2.3 ns.

Codes
-----

The lane runs at the codes that the logic and the C training code find on the model. The bench
first fits the lane model at the corner's own temperature and supply, with the corner's
photocurrent and bit rate (``fits.fit_point`` into ``fit_model/`` in the corner's folder). The
simulator then runs in its ``lane`` mode on that file: reset, bring-up and training as in model
mode, followed by 20 us at exactly four times the clock rate (0 ppm) with the first bit placed
where the bench places it relative to ck0's 50% source edge (-125 ps at 2.5 Gb/s, -212.5 ps at
3.2 Gb/s). The CDR keeps tracking through that segment, and since the bang-bang loop never
settles, its edge code is read at every word of the last 64 and averaged (R1, V3). The codes lie
on a circle of 128 steps and the loop can dither across the 127-to-0 wrap, so the mean is taken
around the circle (a loop dithering evenly over 126, 127, 0 and 1 hands over 127, where a plain
mean would give 63). The data code is then formed as the logic forms it, the edge code plus the
trained data offset modulo 128. ``settled_code_span`` is the spread of those 64 edge codes after
unwrapping, and the bench prints it beside the codes. The CTLE and VGA codes, the DCOC setting
(tracking once training is done) and the eight slicer trims are read from the registers, and so
are the logic's error flags. A flag raised at the handover stops the bench with the flags'
names, because the lane would otherwise be signed off at codes from a logic that reported a
fault.

The whole lane then runs once with these codes on its code lines, each line with its complement
as the logic drives them. Nothing of the lane is fitted on transistors before the run. The
data-path delay that the measurements need (photodiode to slicer input) is taken afterwards from
the lane's own in_p - in_n, as the delay that best lines the signal up with the sent bits.

The lane run takes a relative tolerance of 2e-3 (the fits keep ngspice's 1e-3) and stops 8.5
clock periods after the last compared bit is sampled. Its word reaches the rising edge of
``word_clk`` at most eight periods later (two to retime the bit, four until the demultiplexer
loads the word and two more to the rising edge), and the half period covers the buffer and
divider delays. The script prints a line as each run starts and its analysis time,
time points and Newton iterations when it ends. ngspice 45 reports its analysis, load and
factor times as elapsed seconds, so they grow with the load on the machine and are not CPU time.

Measurements
------------

The 32 outputs are sampled at each rising edge of ``word_clk``, where the logic captures them,
and a level between 30% and 70% of vdd counts as an error. The received stream is compared
with the 127 bits of the period at every latency, and the latency with the fewest errors is
taken. Eye height is the smallest in_p - in_n of the ones minus the largest of the zeros, taken
at the rising edges of clk_d0 to clk_d3 at the slicers' clock pins. Eye width is the longest
span of sampling offsets, scanned in 1 ps steps, at which every bit of the period lies on its
own side of zero. The energy per bit is the mean power of ``vdd_ip`` over the period divided by
the bit rate. The bench also prints the mean of in_p - in_n over the period (R4) and the mean
sampling instant of the data slicers minus the transistor eye centre (R1).

The measurement code lives in ``piro/measure.py`` and is tested by ``make test`` on signals with
known answers.

Model eye
---------

The simulator's ``lane`` mode also gives the model's eye at the settled codes. It carries the
lane's own bits, the 16 lead-in bits and one PRBS7 period, from the same first-bit instant, and
samples them at the instants that its fitted clock delay, interpolator table and slicer skews give
for the settled data code, without noise or jitter. The 8 bits after the period are not played,
because the model's pattern ends with the compared bits. Its eye height follows the same
definition as the transistor one. The run's log is ``model_lane.log``, for example::

   build/model/piro_sim +params=fit_model/tt_27c_1.8v.params +mode=lane +seed=1 +iph_pp=1e-4 \
       +iph_avg=7e-5 +bit_rate=2.5e9 +data_start_ps=-125

The simulator's ``eye`` mode gives the same eye at codes given on the command line
(``+ctle``, ``+vga``, ``+data_code``, ``+data_start_ps``, none with a default), without training.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - ``model_eye_height_mv``
     - The model's eye height at the trained codes.
   * - ``eye_height_error_pct``
     - 100 x abs(model - transistor) / transistor eye height, judged by the row
       ``model_agreement``.
   * - ``model_sampling_minus_centre_ps``
     - The model's mean data-slicer instant minus the transistor eye centre, both taken from the
       bit's start at the photodiode (R1).
   * - ``sampling_minus_centre_ps``
     - The transistor lane's own mean data-slicer instant minus its eye centre, so how far the
       trained data code sits from the centre on the transistors.
   * - ``fit_misfit_excess_pct``
     - The model fit's worst misfit against its bound, in points of percent over the codes of the
       compression and CTLE-polynomial fits, negative when clean; held at or below zero by the
       goal on ``spec.lane_fit_misfit`` (see the document on the model's fits).

A misfit of the model's fit past its bound no longer stops the bench: the fit goes on, the lane
runs, and ``fit_misfit_excess_pct`` fails its goal (under ``PIRO_STRICT_FITS=1``, as ``make lane``
and ``make plots`` set it, it still stops the bench). Any other failed fit, a lane that doesn't train, an error flag at the handover or a simulator run that
fails stops the bench before the lane runs, at 50 uA and at 3.2 Gb/s as at every corner, and
``make model`` is run first when ``build/model/piro_sim`` is missing. When the transistor eye is shut the error has no meaning, so
the bench prints its other figures and then fails.

Bring-up
--------

The lane was first closed with behavioural stand-ins for its four levels (``dev/standins.py``,
run by ``make lane-dev`` with the levels to replace named in ``PIRO_STANDINS``), and the stand-ins
were then replaced by the transistor levels. Every run below is at tt.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Levels on transistors
     - Result
   * - none (all four stand-ins)
     - 0 errors in 127 bits.
   * - front end
     - First run: in_p and in_n stuck together at 0.18 V, because the front end was unpowered
       inside the lane (see the note on the lane's supply port). After the fix: 0 errors in 127
       bits, with CTLE code 10 and VGA code 4.
   * - front end and clocking
     - Not completed: the run passed the development deck's 10-minute limit.
   * - deserializer alone
     - Not completed: the lane run passed the 20-minute limit that the script then had.
   * - all fourteen leaves (the ``lane`` bench), slicer before its present trim
     - 0 errors in 127 bits, eye 408 mV and 0.93 UI, 19.1 pJ/bit, sampling 1.3 ps before the eye
       centre, 45 minutes of CPU for the lane run itself.
   * - all fourteen leaves, present slicer (CI's ``signoff run``)
     - 0 errors in 127 bits at every corner, and at 50 uA and at 3.2 Gb/s at tt. The figures of
       each corner are in the README.

The two swaps that did not complete were not repeated, because the whole lane on transistors
then ran and passed. The full lane is far slower than planned (see the note on the lane's
simulation time).
