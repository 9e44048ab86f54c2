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

No model trains the lane yet, so the bench uses the registers' reset values: CTLE code 8, VGA
code 0, the DCOC loop in its fast setting, all slicer trims at zero and cal low. The
interpolator code is placed from two fits at the same corner.

1. The data-path fit runs the front end with the eight slicers as its load (their clocks held
   low) on the first 48 bits. The delay that best lines up in_p - in_n with the sent bits, and
   the centre of the widest error-free span after it, give the instant at which a data slicer
   should sample.
2. The clock-path fit runs the clocking level with the slicers as its load and measures the
   delay from ck0's source edge to clk_d0 at its slicer, first at code 0 and then at the code
   predicted from it. One more run corrects the code where the interpolator's nonlinearity
   leaves it two steps or more away.

The data code is the result and the edge code is 16 steps (half a UI) less. When
``PIRO_DATA_CODE`` is set (0 to 127), the bench runs at that data code and skips the clock-path
fit. This is where the code from the model's fitted delays will come in.

The lane run takes a relative tolerance of 2e-3 (the fits keep ngspice's 1e-3) and stops 8.5
clock periods after the last compared bit is sampled. Its word reaches the rising edge of
``word_clk`` at most eight periods later (two to retime the bit, four until the demultiplexer
loads the word and two more to the rising edge), and the half period covers the buffer and
divider delays. The script prints a line as each run starts and its CPU time,
time points and Newton iterations when it ends.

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

Before the lane runs, the bench fits the lane model at the corner's own temperature and supply
with the corner's photocurrent and bit rate (``fits.fit_point`` into ``fit_model/`` in the
corner's folder) and runs the simulator once in its ``eye`` mode on that file. The model then
carries the lane's own bits, the 16 lead-in bits and one PRBS7 period, with the first bit starting
where the bench starts it relative to ck0's 50% source edge (-125 ps at 2.5 Gb/s, -212.5 ps at
3.2 Gb/s). It samples them at the instants that its fitted clock delay, interpolator table and
slicer skews give for the lane's data code, with the DCOC loop fast and starting at ``iph_avg``,
and without noise or jitter. The 8 bits after the period are not played, because the model's
pattern ends with the compared bits. Its eye height follows the same definition as the
transistor one. The mode needs ``+ctle``, ``+vga``, ``+data_code`` and ``+data_start_ps`` and has
no default for any of them. It prints ``model_eye_height_mv``, ``model_sampling_ps`` (the mean
instant minus the bit's start) and ``model_samples``, and the run's log is ``model_eye.log``.
For example::

   build/model/piro_sim +params=tt_27c_1.8v.params +mode=eye +seed=1 +iph_pp=1e-4 +iph_avg=7e-5 \
       +bit_rate=2.5e9 +ctle=8 +vga=0 +data_code=27 +data_start_ps=-125

Note that the model runs at exactly the lane's codes, and these are still the registers' reset
values (CTLE 8, VGA 0), not codes that training found. The comparison therefore tells how well
the model follows the transistors at the reset codes and says nothing yet about the trained
codes.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - ``model_eye_height_mv``
     - The model's eye height at the lane's codes.
   * - ``eye_height_error_pct``
     - 100 x abs(model - transistor) / transistor eye height, judged by the row
       ``model_agreement``.
   * - ``model_sampling_minus_centre_ps``
     - The model's mean data-slicer instant minus the transistor eye centre, both taken from the
       bit's start at the photodiode (R1).

A failed fit or simulator run fails the bench before the lane runs, at 50 uA and at 3.2 Gb/s as
at every corner, and ``make model`` is run first when ``build/model/piro_sim`` is missing. When the
transistor eye is shut the error has no meaning, so the bench prints its other figures and then
fails. The step adds 45 to 75 s of CPU for the fit (two decks at a time) in the runs at tt so
far, and a fraction of a second for the simulator.

At tt the step was run on its own, with the data-path fit and the model fit of that run and data
code 27, and the model gave an eye of 435.4 mV, sampling 426.5 ps after the bit's start. The last
whole lane run at tt (the ``lane`` bench at code 27, before the model step was added) measured
407.6 mV on the transistors, with the eye centre 405.5 ps after the bit's start. Against it the
model's error is 6.8% and its sampling instant lies 21.0 ps after the transistor eye centre. The
fit itself took 71 s of CPU. The ``lane`` bench at tt with the step placed data code 27 from its
clock fits and printed the same model eye (45 s of CPU for the fit). The fit at 3.2 Gb/s was also run once at tt and completed (74 s of
CPU). In the same ``signoff sim`` run the bench's two other points at tt also passed the step: at
50 uA the model eye is 219.5 mV at data code 26, and at 3.2 Gb/s it is 435.7 mV at data code 4.
Their lane runs had not finished when this was written, so no error against the transistors is
given for them, and the other corners have not been run with this step.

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
