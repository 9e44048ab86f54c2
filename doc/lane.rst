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
and 8 more bits, swinging ``iph_pp`` around ``iph_avg`` with 40 ps edges centred on the bit
boundaries. Eight clock phases at a quarter of ``bit_rate`` come from pulse sources with 50 ps
edges behind 50 ohm each, phase k delayed by 0.5 ns plus k/8 of the clock period, so ck0's first
50% source edge is at 525 ps. The first bit therefore starts 125 ps before that edge at 2.5 Gb/s
(212.5 ps at 3.2 Gb/s). The 20 uA reference current is drawn from the lane's own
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
(tracking once training is done), the eight slicer trims and the slice level are read from the
registers, and so are the logic's error flags. Both slice DACs get the slice level, as the logic
holds them once no probe runs. A flag raised at the handover stops the bench with the flags'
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

Slicer openings
~~~~~~~~~~~~~~~

Eye height says how far apart the ones and zeros are, not where the slicers decide among them.
The DCOC nulls the mean of in_p - in_n, and the levels of ones and zeros are not symmetric about
it, so the eye's centre can sit well away from zero while each slicer decides at its own
threshold (the design review, fourth reading, W2 and X3). The bench therefore measures every data
slicer against its own threshold and against zero, and prints both.

Each data slicer (d0 to d3) is taken at its own sampling instants, the rising edges of its clock
that fall on the 127 compared bits, about 32 bits a slicer. Over these samples the bench takes the
lowest one, the highest zero and the mean of in_p - in_n. With the slicer's threshold
:math:`\theta` at its trained trim, the two openings are

.. math::

   O_\theta = 2\min(v_{1,\min} - \theta,\ \theta - v_{0,\max}), \qquad
   O_0 = 2\min(v_{1,\min},\ -v_{0,\max})

where :math:`v_{1,\min}` is the lowest one and :math:`v_{0,\max}` the highest zero. A negative
opening means that a level lies on the wrong side of its reference, for example a threshold above
the lowest one. The slicer's mean is that of its own samples, so it depends on which quarter of
the bits it takes and differs from ``mean_diff_mv``, which averages the whole waveform.

On transistors the threshold comes from the slicer that the model fit characterises at the
corner's own point (one nominal slicer, without mismatch, driven through 300 ohm from a
self-biased common mode). The fit bisects its threshold at trim values +0.5, -0.5, +31.5 and
-31.5 steps (codes +0, -0, +31 and -31) and writes them to its json file as
``slicer_thresholds_mv``. The bench interpolates linearly in trim value between these four points,
so a trained code of +0 or -0 gets its measured threshold and a code in between follows the
measured step. A positive code moves the threshold up, so the four thresholds must rise in that
order. The same fit then bisects the threshold at trim +0 with the slice DAC at slice levels -32,
-1, 0 and +31 and writes them as ``slicer_slice_thresholds_mv``, with the mean step from the ends as
the parameter ``slice_step_mv``. The lane drives both slice DACs with the trained slice level, and
each data slicer's threshold is its threshold at its trim plus the slice shift, which is the
threshold at the slice level (linear between the four points) less the one at trim +0 (the
slicer's block document, Slice level). The lane itself has no mismatch, and the data slicers'
trims come from calibration on the model, so the trims put every threshold within about a step of
zero and the slice level moves all four data slicers together. On the model the threshold
is the model's own, :math:`o_k + S\,\mathrm{value}(t_k)` (the lane model's document, Compression,
thresholds and noise), at the same trims.
The model's levels come from its eye at the settled codes and instants, as for
``model_eye_height_mv``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Meaning
   * - ``dK_lowest_one_mv``, ``dK_highest_zero_mv``, ``dK_mean_mv``
     - Levels of data slicer K (0 to 3) at its own instants.
   * - ``dK_threshold_mv``
     - Its threshold at its trained trim.
   * - ``dK_threshold_opening_mv``, ``dK_zero_opening_mv``
     - :math:`O_\theta` and :math:`O_0` of slicer K.
   * - ``threshold_opening_mv``, ``threshold_worst_slicer``
     - The smallest :math:`O_\theta` of the four slicers, and which slicer it is.
   * - ``zero_opening_mv``
     - The smallest :math:`O_0` of the four. This is twice the smaller of the lowest one and
       minus the highest zero over all the data slicers' samples, the figure quoted in the
       design review, fourth reading, W2.
   * - ``threshold_opening_pct``, ``zero_opening_pct``
     - The two worst openings as a percentage of ``eye_height_mv``. They are left out when the
       eye is shut.

The model's figures carry the prefix ``model_`` and take their percentages of
``model_eye_height_mv``. A goal holds the transistors' ``threshold_opening_pct`` at 80% of the eye
height at every corner (``signoff/parts/lane.toml``), with stretch rows of the same figure at the
50 uA and 3.2 Gb/s points that gate nothing. The bench fails on them only when their
input is missing or garbled: a fit json without the four thresholds, thresholds that don't rise,
a trim code outside 0 to 63, a data slicer that saw no ones or no zeros, or a simulator run that
printed no levels or threshold for a data slicer. A missing figure of the model stops the bench
before the transistor lane starts.

With the slice level in training, CI's run of 7e03a28 gave these figures for the worst data slicer
(extracted TIA, the other blocks' schematics):

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 18 12 18 15 15

   * - Corner
     - Eye height
     - Slice level
     - Lowest one / highest zero
     - Threshold
     - Threshold-referred opening
     - Zero-referred opening
     - Model, threshold
   * - tt
     - 277.0 mV
     - -1
     - +140.3 / -139.5 mV
     - -7.63 mV
     - 263.8 mV (95.2%)
     - 274.9 mV (99.3%)
     - 98.4%
   * - ss_hot
     - 297.6 mV
     - -3
     - +132.5 / -168.9 mV
     - -14.28 mV
     - 293.6 mV (98.6%)
     - 265.0 mV (89.0%)
     - 96.7%
   * - ss_cold
     - 296.5 mV
     - -7
     - +97.5 / -209.0 mV
     - -49.77 mV
     - 294.4 mV (99.3%)
     - 194.9 mV (65.7%)
     - 90.7%
   * - ff_cold
     - 150.9 mV
     - 0
     - +74.3 / -76.6 mV
     - -5.69 mV
     - 141.9 mV (94.0%)
     - 148.6 mV (98.5%)
     - 92.1%
   * - ff_hot
     - 118.1 mV
     - 0
     - +47.8 / -70.2 mV
     - -5.12 mV
     - 105.9 mV (89.7%)
     - 95.7 mV (81.1%)
     - 92.3%

Every data slicer calibrated to trim -1 at every corner (the 2 um trim pair's step is larger
than before), and the slice level moves the four thresholds together. At ss_cold the eye's
centre lies 56 mV below zero and the slice level puts the threshold 50 mV below it. The
shift there comes from the fit's single slicer, and the samplers level gave a smaller one (item
``slice-shift-ss-cold``); scaled to it, the threshold would lie about 35 mV below zero and the opening would be about 89%.

Before the slice level, the table gave the figures of one run of the lane bench a corner at 3f03090
(``signoff sim signoff/piro.toml lane --corner C --at iph_pp=100e-6 --at bit_rate=2.5e9``), with
the extracted TIA and the other blocks' schematics. The codes, eye heights and model errors are
those of CI's run of 9573189. The lowest one and the highest zero are over all four data
slicers, and every opening is that of the worst slicer. Every data slicer trained to -0 at every
corner, so the thresholds on transistors are the fit's threshold at -0.5 steps.

.. list-table::
   :header-rows: 1
   :widths: 10 12 18 12 18 15 15

   * - Corner
     - Eye height
     - Lowest one / highest zero
     - Threshold
     - Threshold-referred opening
     - Zero-referred opening
     - Model, threshold / zero
   * - tt
     - 140.3 mV
     - +64.5 / -75.8 mV
     - -0.81 mV
     - 130.5 mV (93.0%)
     - 128.9 mV (91.9%)
     - 92.7% / 91.0%
   * - ss_hot
     - 205.8 mV
     - +88.6 / -117.2 mV
     - -0.31 mV
     - 177.9 mV (86.4%)
     - 177.3 mV (86.1%)
     - 79.9% / 79.0%
   * - ss_cold
     - 200.5 mV
     - +55.2 / -145.3 mV
     - -0.19 mV
     - 110.8 mV (55.2%)
     - 110.4 mV (55.0%)
     - 60.2% / 59.2%
   * - ff_cold
     - 150.7 mV
     - +74.2 / -76.5 mV
     - -1.19 mV
     - 150.6 mV (99.9%)
     - 148.4 mV (98.5%)
     - 96.7% / 98.8%
   * - ff_hot
     - 118.8 mV
     - +49.5 / -69.3 mV
     - -1.06 mV
     - 101.1 mV (85.1%)
     - 99.0 mV (83.3%)
     - 96.9% / 99.2%

The thresholds lie within 1.2 mV of zero, so the two openings differ by at most 2.2 mV on
transistors, and ss_cold stays at 55% of its eye height against the threshold budget's 80%. The
eye's centre there lies 45 mV below zero on transistors and 35 mV below on the model. The model
places its thresholds 0.4 to 0.7 mV lower than the transistors at the same trims, since it uses
the mean step over the whole code where the fit measured a smaller one about zero.

With the slice level in the slicers and in training (the slicer's block document, Slice level),
one run of ``signoff sim signoff/piro.toml lane --corner ss_cold -j 1 --at iph_pp=100e-6 --at
bit_rate=2.5e9`` with the slicer and slice DAC of c73491c, the fit of 6458444 and the training of
1925fd4 (extracted TIA, the other blocks' schematics) trained to CTLE 13, VGA 0, data 49, edge 35, trims -1 on the data
slicers and slice level -6, and carried the period with 0 errors. The eye was 297.2 mV high
and 0.81 UI wide, with 10.96 pJ a bit, and the model's eye 274.6 mV (7.6% low). The worst data
slicer (d3) had its lowest one at +97.5 mV and its highest zero at -209.4 mV. Its threshold,
-32.2 mV from the fit's four slice levels of that run, gave an opening of 259.4 mV, 87.3% of the
eye height (65.6% against zero, 55.2% before the slice level). That run's fit characterised only
the slice levels -32, -1, 0 and +31, so the shift at -6 (-28.7 mV from trim +0) is the straight
line between -32 and -1. Two other measurements of the shift from 0 to -6 at ss_cold disagree by
13 mV. Bench ``slicer_trim``, one slicer on its own DAC with the input held through both
decisions, gives -38.9 mV. The samplers level with both DACs, all eight slicers clocked together
and a first edge at +50 mV (a deck of the slicer_trim kind, not committed) gives -26.1 mV on each
of the four data slicers, while edge slicer e0 moves by less than 0.01 mV (0.12 mV at tt). At tt
the two agree within 1 mV (-29.4 and -28.7 mV). The fit now adds the levels -16, -8, +8 and +16, which the bench shows
to bend at ss_cold, but which of the two shifts the lane sees at ss_cold is open. The eye's centre
lay at -56 mV, so training's vertical scan on the model stopped 24 mV short of it. The run took
630 CPU s, the model fit and training included.

The same command at tt, with the slicer, DAC and fit of c73491c (eight slice levels), trained to
CTLE 7, VGA 0, data 91, edge 76, trims -1 on the data slicers and slice level 0, and carried the
period with 0 errors: an eye of 329.1 mV and 0.94 UI, 21.69 pJ a bit, the model's eye 1.7% off.
The worst data slicer (d3, +167.6 / -161.4 mV, threshold -4.05 mV) opened 314.8 mV, 95.7% of the
eye height (98.1% against zero). The run took 733 CPU s. The other three corners were not run
with the slice level.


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
