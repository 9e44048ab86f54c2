Lane model
==========

The lane model (``model/piro_lane_model.sv``) stands in for the analog lane when the logic, the
training code and the long runs are simulated. It has the lane's ports toward ``piro_logic``: it
reads the codes, interpolator lines, trim lines, ``cal``, ``fast`` and ``ana_rst``, and it drives
``clk``, ``data``, ``edge_bits`` and ``limit``. It works at bit level. Each word it takes the 16 data
and 16 edge samples of four interpolator cycles, and for each one it evaluates the signal at the
slicer input at that slicer's own instant. Everything is in real numbers under Verilator, and the
parameters come from the fitted parameter files at run time.

Sections and the stepped chain
------------------------------

The path from photodiode current to the slicer input is a cascade of real pole and zero sections:
the front end (photodiode, pad and TIA), one half of the CTLE at its code, and three identical VGA
stages at their code. With gains :math:`G`, zeros :math:`z_i` and poles :math:`p_i` in hertz, the
small-signal response is

.. math::

   H(s) = G_f\,G_c(c)\,G_v(v)^3 \;
          \frac{\prod_i (1 + s/2\pi z_i)}{\prod_i (1 + s/2\pi p_i)}

where the products run over the roots of all five sections. The DC transimpedance is
:math:`R_{dc} = G_f\,G_c(c)\,G_v(v)^3`.

The model steps this cascade in discrete time at :math:`\Delta t = T/64`, with the bit's current
held over its 64 steps. Each pole becomes one first-order bilinear section, and the zeros are
paired with the poles in order within the front end and within the rest of the chain, so each part
needs at least as many poles as zeros. Every corner frequency is prewarped,
:math:`\omega' = (2/\Delta t)\tan(\omega\Delta t/2)`, so each section keeps its corner exactly.

Between the front end and the CTLE the chain is not linear. The TIA output swings about 0.75 V
peak to peak at 100 uA, and it drives the CTLE's main inverter and its low-pass copy on the signal
half alone, so the CTLE compresses the more-light side and expands the other. With
:math:`x` the front end's output (V, more light positive), the CTLE sees

.. math::

   u = x + a(c)\,x^2 + b(c)\,x^3

where :math:`a` is ``ctle_square_per_v`` and :math:`b` is ``ctle_cube_per_v2`` at the CTLE
code. Beyond the polynomial's turning points :math:`x` is held at them, so the transfer never
turns back. :math:`u` then passes the CTLE and the VGA sections with the gain
:math:`G_c(c)\,G_v(v)^3`. At tt and CTLE code 15 (:math:`a = -0.78`, :math:`b = -0.32`) a long
run of ones at :math:`x = 0.37` V reaches the CTLE as 0.25 V and a long run of zeros as -0.46 V,
which is what the transistors' slicer inputs show after a run: the ones sag toward the eye's
centre while the zeros grow.

Code changes keep every section's state, so the chain settles after a change as the circuit
does. The output is kept for the last 256 bits, and the model stops with an error if an instant
falls further back.

Signal and DCOC baseline
------------------------

Bit :math:`n` starts at the photodiode at :math:`t_n` and carries :math:`a_n = \pm 1` around the
average photocurrent. The chain's input over the bit is the photocurrent less the DCOC sink,

.. math::

   i(t) = a_n\,\frac{i_{pp}}{2} + i_{avg} - i_s, \qquad t_n \le t < t_n + T

and the signal at the slicer input at time :math:`t` is the chain's output at :math:`t - D`, with
:math:`D` = ``data_delay_ps``, interpolated linearly between steps. The DCOC loop integrates
the slicer input, as its amplifier does, so the sink current :math:`i_s` is updated once a bit
from the mean :math:`\bar y_n` of the compressed output over the bit:

.. math::

   f_c = K\,R_{dc}, \qquad
   i_s \leftarrow i_s + 2\pi f_c T\,\bar y_n / R_{dc}

where :math:`K` is ``dcoc_hz_per_ohm fast`` while ``fast`` is high and ``track`` otherwise. In a
linear chain this is a first-order high-pass at :math:`f_c` from the photocurrent to the sink,
and the sink settles at the average photocurrent. With the CTLE's polynomial the output has a
DC shift of its own, which the loop removes by settling a little away from the average. The sink
saturates at either end of ``dcoc_range_ua``, and ``limit`` is high while it sits there. A sink
that can't reach the average current leaves the whole remainder as an offset at the slicers. The
sink starts at ``iph_avg``, as the lane's DCOC capacitor starts from its operating point.

Compression, thresholds and noise
---------------------------------

The VGA output is limited as :math:`v = V_c(g)\tanh(y/V_c(g))`, where :math:`y` is the chain's
output and :math:`V_c(g)` is ``compression_v`` at the current VGA code :math:`g`. Slicer :math:`k` (0 to 3 data, 4 to 7 edge) outputs a one when

.. math::

   v + n_f + n_s > \theta_k, \qquad \theta_k = o_k + S\,\mathrm{value}(t_k) + P\,(c_k + 0.5)

where :math:`o_k` is ``slicer_offset_mv``, :math:`S` is ``trim_step_mv``, and
:math:`\mathrm{value}(t) = \pm(t_{4:0} + 0.5)` with the sign from :math:`t_5`. The trim code is read
back from the lines as :math:`t_{4:0} = \mathrm{lvl} \oplus t_5`. :math:`P` is ``slice_step_mv``
and :math:`c_k` the code of the data slicer's slice DAC (A for d0 and d2, B for d1 and d3), read
back from its lines as the two's complement :math:`\{\lnot\mathrm{sign\_b}, \mathrm{lvl}\}`, so
the probe offset and the DACs' zero during calibration act as on silicon. The edge slicers have no
slice term. ``slice_step_mv`` is blended along the sweep as ``trim_step_mv`` is. The fit measures it as the
mean step between slice levels -32 and +31 (the slicer's block document, Slice level), and the
hand-written parameter sets under ``tests/cases/`` carry the fit's step at tt, 5.6 mV. The model
takes the DAC as linear, which it is not at the slow corners (the open item ``slice-step``). :math:`n_f` and :math:`n_s` are
independent Gaussian numbers of rms ``noise_mv_rms`` (front end) and ``slicer_noise_mv_rms`` (the
slicer's own), drawn fresh for every sample. While ``cal`` is high the slicer inputs sit at vcm,
so :math:`v` and :math:`n_f` drop out and only the slicer's own noise remains.

Timing and jitter
-----------------

The bench's ck0 crosses 50% at :math:`t = 0` and every :math:`T_{ck} = 4/f_{bit}` after. The model
reads the data and edge codes back from the select and weight lines (the inverse of the
interpolator decode) and unwraps them, so a code :math:`u` that has turned past 127 keeps counting.
Data slicer :math:`k` in interpolator cycle :math:`m` samples at

.. math::

   t = (m + \lfloor u/128 \rfloor)\,T_{ck} + C + \tau(u \bmod 128) + k\,T_{ck}/4 + s_k + j

with :math:`C` = ``clock_delay_ps``, :math:`\tau` = ``pi_table_ps``, :math:`s_k` =
``slicer_skew_ps`` and :math:`j` a Gaussian number of rms ``jitter_ps_rms``. Edge slicer :math:`k`
uses the same formula at the edge code with :math:`s_{4+k}`. The data runs at ``+ppm`` against four
times the clock rate, so bit :math:`n` starts at :math:`t_n = t_a + (n - n_a)T` with
:math:`T = 1/(f_{bit}(1 + \mathrm{ppm}\cdot 10^{-6}))`. A change of rate re-anchors
:math:`(n_a, t_a)` at the next bit, so no bit is lost or repeated.

``clk`` is the bench's 156.25 MHz tick, held low while ``ana_rst`` is high as the divider is. The
model computes a word on the falling edge of ``clk`` and the logic takes it on the rising edge, as
the deserializer launches its outputs. The word's codes are those on the lines at that edge, and
the four interpolator cycles of a word share them.

Drift
-----

With several parameter files (one per temperature and supply point) each file gets a position
along the soak's sweep, which runs from -40 °C and 1.71 V to 105 °C and 1.89 V:

.. math::

   s_f = \tfrac12\left(\frac{T_f + 40}{145} + \frac{V_f - 1.71}{0.18}\right)

At sweep position :math:`s` every parameter (gains, roots, delays, table, skews, offsets, trim
step, noise, jitter, DCOC constants, the CTLE's polynomial) is interpolated linearly between the two files that bracket
:math:`s`, and held at the end files beyond them. Files at one position are averaged, and the
positions are rounded to :math:`10^{-6}` first, so the -40 °C, 1.89 V and the 105 °C, 1.71 V files
of a model bench run both sit at 0.5. In floating point the first of them comes out a hair below
0.5, and without the rounding the soak stepped from one file to the other at mid-sweep (see the note
"Soak errors at ss_cold from a phase step in the model's sweep"). The files
must agree in the number of roots of every section. The soak moves :math:`s` from 0 to 1 in 1,000
steps over its bits and sets the chain's sections anew at each step. Training runs at :math:`s = 0`,
so the codes found cold and at low supply must hold at the hot, high-supply end. With
``+sweep=down`` training runs at :math:`s = 1` and the sweep runs back to 0, so the codes found hot
must hold cold.

Worked example
--------------

Take the hand-written typical set (``tests/cases/model_typical.params``) at CTLE code 8 and VGA
code 4. The CTLE half has a gain of 0.3299 and a VGA stage 1.4962, so
:math:`R_{dc} = 5000 \times 0.3299 \times 1.4962^3 = 5525\ \Omega` (74.8 dBΩ). The DCOC corner is
:math:`180 \times 5525 = 995` kHz in the fast setting and 5.5 kHz in tracking, and the sink moves
:math:`2\pi \times 995\ \mathrm{kHz} \times 400\ \mathrm{ps} = 0.25\%` of its error a bit while
fast. Slicer d0 has an offset of 12.4 mV. Calibration leaves it at trim code 6'b100110 (-6), whose
value is -6.5, so :math:`\theta_0 = 12.4 - 2 \times 6.5 = -0.6` mV. At data code 40 in
interpolator cycle 1000, data slicer d2 samples at
:math:`1000 \times 1600 + 2300 + 500.0 + 800 + 0.5 = 1{,}603{,}600.5` ps before jitter, where 500.0
ps is the table's entry at code 40.

Modes
-----

``make model`` builds ``build/model/piro_sim`` with Verilator from the model, ``rtl/`` and the
bench in ``verif/bench/``. Every run takes ``+params=FILE[,FILE...]`` and ``+mode``, and may take
``+seed`` (1 by default), ``+ppm`` (100), ``+iph_pp`` (100e-6), ``+iph_avg`` (70e-6) and
``+bit_rate`` (from the file). Figures are printed as ``name = value``. A run stops with an error
when its cycle count runs out, and a missing file, an unknown or missing key, or a bad field is an
error, never a default.

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - Mode
     - What it does
     - Figures
   * - ``train``
     - Reset, bring-up and training with the C code; ``+trace=FILE`` writes the training trace.
     - ``train_time_us`` (reset release to trained), ``trained``, ``lock``, ``err_flags``,
       ``ctle_code``, ``vga_code``, ``data_code``, ``edge_code``, ``data_offset``, ``trim0`` to ``trim7``,
       ``slice_level`` (signed), ``slice_scan_limit`` (vertical scans that reached an end of the
       slice range)
   * - ``soak``
     - Training, then PRBS31 from the all-ones seed for 1e7 bits while the sweep runs (``+sweep=up``
       or ``down``). A training request during the sweep is answered and counted as a retrain.
       ``+soak_log=FILE`` writes one line a sweep step (error count, unwrapped codes, integral,
       DCOC sink, edge trims), read from monitors without bus transfers, so the run is unchanged.
     - ``soak_errors``, ``soak_retrains``, ``soak_bits``, ``noise_mv_rms``, ``slicer_noise_mv_rms``,
       ``jitter_ps_rms`` (the largest along the sweep), then ``end_early_steps`` and
       ``end_late_steps``, the margins left at the far end by the training's bisection
   * - ``lane``
     - Training at ``+ppm``, then 20 us at exactly 0 ppm with the bits starting at
       ``+data_start_ps`` plus whole bits from ck0's edge. The edge code is the mean around the
       circle of its last 64 words, and the data code that edge code plus the data offset, modulo
       128. The run fails when an error flag is raised at that point. The lane's 16 lead-in bits
       and one PRBS7 period are then played at the settled codes without noise or jitter, with the
       DCOC fast and starting at ``iph_avg``.
     - the codes, trims and ``slice_level``, ``settled_data_code``, ``settled_edge_code``, ``settled_code_span``
       (unwrapped), ``err_flags``, ``model_eye_height_mv``, ``model_sampling_ps``, and for each data
       slicer K ``model_dK_lowest_one_mv``, ``model_dK_highest_zero_mv``, ``model_dK_mean_mv`` and
       ``model_dK_threshold_mv``
   * - ``eye``
     - The lane's 16 lead-in bits and one PRBS7 period played at the codes given by ``+ctle``,
       ``+vga`` and ``+data_code``, with the bits starting at ``+data_start_ps``, without training,
       noise or jitter. The lane bench uses it to set the model's eye beside the transistors' at the
       same codes.
     - ``model_eye_height_mv``, ``model_sampling_ps`` and the data slicers' figures of lane mode
   * - ``case:NAME[,NAME]``, ``cases``
     - The logic bench cases below.
     - one line a case, ``cases``, ``failures``

In lane mode the eye height follows the definition of the benches: the smallest signal over the
bits sent as ones minus the largest over the zeros, at the four data slicers' instants. A sample
belongs to the bit whose small-signal pulse response peaks nearest to it. ``model_sampling_ps`` is the mean of each
such instant minus its bit's start at the photodiode. Each data slicer's levels are taken over its
own instants alone, and its threshold is :math:`\theta_k` at the trims it holds when the eye is
taken (the trained ones in lane mode, the reset value in eye mode). The lane bench forms the
slicers' openings from them (the lane bench's document, Slicer openings).

Training
--------

The training code (``train/train.c``) is plain C that reads like a register sequence. It runs on
the host side of the Verilator bench, and ``bus_write``, ``bus_read`` and ``wait_us`` each advance
the simulation. It waits for ``train_request`` and then works in this order:

1. CTLE scan. With the slice level at 0, it scores CTLE codes 0, 2, ... 14 at the current VGA
   code, then the two neighbours of the best.
2. Vertical scans. The codes whose scores lie within one step of the best are tied, and the best
   three of them by score (the larger CTLE code first among equal scores) get a vertical scan. The
   one with the larger vertical opening wins.
3. Slice level. SLICE is set to the winner's vertical centre.
4. VGA floor. The floor is found at the winning CTLE code with the probes about the slice level.
5. Slice level again. One more vertical scan at the floor's code moves the slice level to its
   centre, since the floor changes the amplitude and the centre in mV moves with it.
6. Data offset. The floor's code is scored at the slice level, and the middle of its span
   becomes the operating data offset.

Every width probe is taken with the probe offset of the logic on (see the logic document, section
Slice level and probe offset): slice DAC A is raised by PROBE_OFFSET steps and DAC B lowered by as
many, so a probe passes only where the eye is open about the slice level by twice the offset at
that phase. A code's span is then the eye's width at that height, which ranks the codes by
vertical opening as well as by intersymbol interference. On the centre line a limiting eye is
nearly as wide at every code, and the scores could not tell the codes apart.

Probe heights are set in mV (20 mV for a width probe, 45 mV for the floor, the floor's height at
tt when it was counted in trim steps) and converted once with the slice DAC's step at tt, 5.6 mV
(the fit gives 5.59 mV), to 4 and 8 steps (22.4 and 44.8 mV). The logic can't
measure a voltage, so this holds over the corners only because the slice step tracks by design.
The trim step no longer enters, since the probe offset moved from the trims to the slice DACs.

At each code the checker is first run at the centre, an offset of 16 steps. If it fails there the
code scores -1. Otherwise the margin on each side is found by a four-step bisection between 0 and
16 steps: each probe sets the data offset with the probe bit, waits for the walk, clears the
checker, waits for 1,024 bits and counts an error or not. It then walks back to the centre with
the probe bit still set, so the walk can't drag the edge phase, clears the bit and lets the CDR
relock for 0.2 us. A code scores half its error-free span, (early + late) / 2 steps.

A vertical scan runs at the code's operating offset (the middle of its span) with the probe offset
at 0. It bisects the slice level upwards from the present level to +31 and downwards to -32 for
the last clean level each way, 1,024 bits a probe. Each level is written only while the probe bit
holds the CDR's votes off, because a threshold outside the eye garbles them, and the level goes
back before the bit is cleared. The opening is top - bottom and the centre is (top + bottom) / 2,
rounded down. A scan whose clean end reaches +31 or -32 has not found the eye's edge. It raises
the scan-limit flag (``slice_scan_limit`` in the result, ``limit`` in the trace and a ``note:``
on stderr), and its opening never counts as open, so it ranks below every scan that ended inside
the range, because only a scan that found both edges gives the eye's centre. Among the tied codes
the larger opening wins, then the higher score, then the larger CTLE code. The rule that took the
larger CTLE code among tied scores outright is withdrawn, because it trained ss_cold to its top
code, whose low-frequency level the horizontal score can't see. The larger code still comes first
among equal scores when the three codes to scan are picked, since at the slow corners the front
end's bandwidth falls with the code: with the smaller code first, ss_hot trained to CTLE 10 and the
afe bench gave 1.46 GHz against the bandwidth row's 1.6 GHz.

The VGA is set by amplitude, as an AGC would set it, and never by the vertical rule, which would
take the top gain into compression. The floor is the smallest VGA code at which the eye stays open
at the winner's operating offset with the probe offset at 8 steps about the slice level. A
bisection over the eight codes finds it in three probes, on the assumption that the eye grows with
the code. The floor's code is then scored at the final slice level, and it wins unless it fails at
its centre, when the best of all scored codes wins instead. The note on the VGA floor has the runs
that led to the floor.

Training then writes the winning codes and moves the data offset to the middle of the winning
span, 16 + (late - early) / 2 steps rounded towards 16, so the data slicers sample at the centre
of the eye they were scored on even where that centre lies off 0.5 UI from the crossings. A span
that lies 9 steps early and 5 late, for example, gives an operating offset of 14. Training then
sets ``train_done``. When no code passes at its centre it writes ``train_fail`` instead. A winner
at CTLE code 15 or VGA code 7 is at the top of its range, which may mean the range is too short,
so the simulator prints a ``note:`` line and the trace says so.

The trace file holds one line a scored code (CTLE, VGA, early and late margin, score in steps), a
comment line for each vertical scan (codes, operating offset, top, bottom, opening, centre and
``limit`` where flagged), one for each slice level set, one for each of the floor's probes (open
or closed), then the trained codes, operating offset and slice level, and a line for each code at
the top of its range. The training's own margins are taken with the probe offset, while a margin
measured later in TRACK (the soak's ``end_early_steps`` and ``end_late_steps``) is taken from the
operating offset at the slice level without it, since the logic applies the offset in TRAIN only.

The figure below comes from the model, not from the transistors. It shows the traces of
``+mode=train +seed=1`` on the fitted sets at tt, ss_hot and ss_cold (``tests/cases/fit_tt.params``,
``fit_ss_hot.params`` and ``fit_ss_cold.params``, each at its corner's own temperature and supply,
with a hand-written slice step of 5.6 mV), drawn by ``make training-plot`` with
``piro/train_plot.py``. Each bar of the first two panels spans the error-free offsets
found on either side of the centre with the probe offset on, the winner is red and the dot marks
its operating offset. The VGA panel shows the floor's three probes, open or closed. The third
panel shows each vertical scan from its bottom to its top slice level, grey where it reached an
end of the range, with the slice level dashed.

.. list-table::
   :header-rows: 1
   :widths: 12 22 12 54

   * - Corner
     - Trained (CTLE / VGA, offset)
     - Slice level
     - How the rule chose
   * - tt
     - 13 / 0, 14
     - -1
     - CTLE 13, 15 and 14 are the best three tied codes. Every scan ends inside the range, and
       13 opens 36 steps against 30 for 14 and 23 for 15, so 13 wins. The floor is VGA 0.
   * - ss_hot
     - 14 / 0, 15
     - -4
     - CTLE 15, 14 and 8 are scanned. CTLE 8's eye reaches past both ends of the range, so it
       ranks last, and 14 opens 41 steps against 34 for 15.
   * - ss_cold
     - 13 / 0, 14
     - -6
     - CTLE 13, 14 and 12 are scanned. CTLE 12's zeros lie below -32, so it ranks last, and 13
       opens 43 steps against 32 for 14. The scan at the floor's code moves the slice level from
       -7 to -6.

Training took 277.6 us (tt), 279.6 us (ss_hot) and 279.6 us (ss_cold) from the release of reset,
against 198.7 us before the vertical scans. Two of the twelve scans reached an end of the range.
A code whose eye reaches past the range ranks below every code whose scan ended inside it,
however tall, so a taller eye whose centre is unknown loses to a shorter one whose centre is
known. The fitted sets come from the lane bench's runs at 421c68f, as a comment line in each
file says.

.. image:: plots/training_tt.png
   :alt: Training margins against CTLE and VGA code, and the vertical scans, at tt, ss_hot and ss_cold, from the model

The model bench in CI's run of 7e03a28 (schematic and extracted-TIA fits at each corner's own
point) gave these figures. The fitted slice step, the mean from level -32 to +31, runs from
5.38 mV (ss_cold) to 7.74 mV (ss_hot), so the slice range reaches about +-170 to +-245 mV on the
model; training converts its heights with 5.6 mV whatever the corner. One scan reached an end of
the range, at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 12 12 16 14

   * - Corner
     - Slice step
     - Trained (CTLE / VGA, offset)
     - Slice level
     - Scans flagged
     - ``train_time_us``
     - Bench CPU
   * - tt
     - 5.59 mV
     - 11 / 0, 15
     - -1
     - 0 of 4
     - 276.58
     - 17.8 min
   * - ss_hot
     - 7.74 mV
     - 13 / 0, 14
     - -3
     - 0 of 4
     - 277.58
     - 14.8 min
   * - ss_cold
     - 5.38 mV
     - 13 / 0, 15
     - -7
     - 1 of 4
     - 279.58
     - 14.7 min
   * - ff_cold
     - 7.05 mV
     - 11 / 1, 16
     - 0
     - 0 of 4
     - 245.63
     - 15.4 min
   * - ff_hot
     - 6.99 mV
     - 6 / 1, 16
     - 0
     - 0 of 4
     - 259.61
     - 15.5 min

Every soak ended with 0 errors in 10,150,144 or 10,150,176 bits and no retrain. Before the slice
level the same bench trained tt, ss_hot and ss_cold to CTLE 15 / VGA 0 in about 199 us (CI's run
of 9af7761); the vertical scans and the re-centring add about 80 us, and the bench's CPU grew
from 8.4 to 10.1 minutes to 14.7 to 17.8 minutes (the CPU was not split by part).

Logic bench
-----------

``make logic-bench`` builds the simulator if needed, runs every case with the hand-written typical
parameter set and seed 1, then runs the reset test, and prints ``failures`` and
``unknown_outputs``. A monitor in the bench checks the slice and trim lines in every ``clk`` cycle:
every trim line must equal its calibrated level, and each slice DAC's code the slice level of the
cycle before, moved by the probe offset (A up, B down, clamped) only if a training probe ran then,
and 0 if ``cal`` was high. The bench can set the trim and slice steps in place of the fitted ones
(``model_set_steps``) and clip the data slicers' input at one CTLE code (``model_set_ctle_clip``),
which shortens that code's eye and keeps its width. Every case also fails if an
interpolator select changed while its weight was not zero: the even select may change only where the weight is all ones before or after the edge,
and the odd select only where it is all zeros (the walker moves the last unit and the select on
one clock edge). Changes while ``ana_rst`` is high are not counted, since the divider is held.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Case
     - Stimulus
     - Passes when
   * - ``bring_up``
     - reset, bring-up, training
     - trained, locked, no flag, tracking, within 400 us
   * - ``offset_beyond_trim``
     - d2 offset 80 mV above its fitted value, beyond the 63 mV trim range
     - offset flag set, d2 trim at -31, sequencer ends in TRACK or FAILED
   * - ``no_span``
     - front-end noise raised to 100 mV rms at the training request
     - training finds no span, training flag set, trained low
   * - ``edge_retrim``
     - e1 offset raised by 12 mV after training
     - background loop brings e1's threshold within 3 mV
   * - ``probe_tracking``
     - 20 ps rms jitter (an eye near 0.6 UI) at 100 ppm, four 1 us probes 14 steps out
     - edge code within 2 steps of its locked line at the end of each probe, no error between
       probes, lock held
   * - ``probe_span``
     - the same eye, each margin by the training's bisection and by a step-by-step scan that
       relocks for 2 us before every point
     - the two agree within 2 steps on each side (the edge of the span is about three steps wide
       at this jitter), and the edge code drifts at most 2 steps from the locked line over every
       probe
   * - ``select_walk``
     - -100 ppm at Kp = 4 until the locked edge code wraps from 127 to 0, then 60 random data
       offsets within 16 steps of the centre
     - selects change, the wrap happens, no select fault
   * - ``asymmetric_spans``
     - 20 ps rms jitter, data slicers 4 steps late at every CTLE code
     - trained code within one step of the best score, its span off centre by 4 steps or more,
       the data offset (register and walked code) at the middle of its span, and margins measured
       afterwards from that offset within 3 steps of each other
   * - ``probe_offset``
     - a probe by hand at the training request at slice level 0, then at levels -5, 30 and -30,
       then training
     - probe offset at its reset value of 4 steps; d0 and d2 thresholds exactly 4 slice steps up
       and d1 and d3 as many down during the probe, edge slicers unmoved, all restored after it;
       the DAC codes clamped at 31 and -32; every width and floor probe of training shows the
       offset, every vertical probe runs at the slice level alone (their count replayed from each
       scan's ends), and no slice or trim line is ever off its value
   * - ``slice_register``
     - SLICE written with -32, -1, 31 and 9 before calibration, then back to 0 after it
     - SLICE resets to 0 and reads back each value; both codes 0 while ``cal`` is high and 9
       after; the data thresholds move exactly 9 slice steps and the edge thresholds not at all
   * - ``slice_scan_limit``
     - slice step made 0.5 mV, so the eye lies beyond the slice range
     - every vertical scan flagged and none reads as open; the trained CTLE code is the tied code
       with the best score
   * - ``heights_trim_low``, ``heights_trim_high``
     - trim step made 1.6 mV, then 3.2 mV; half the difference of the raised and lowered data
       thresholds sampled at every bit-count read of training's probes
     - exactly three heights, 0, 4 and 8 slice steps (0, 22.4 and 44.8 mV), at both trim steps
   * - ``vertical_choice``
     - slice step made 7 mV so that no scan reaches the range's end; training once, then again with
       the best-scored tied code's eye clipped at ±50 mV
     - no scan flagged, the clipped code still tied and scanned, and the trained code the scanned
       one with the largest opening, not the clipped one
   * - ``probe_cut_short``
     - a probe at the training request ended by a reset, then by a soft reset, then by the
       training time-out with the probe bit left set
     - both slice codes back at the slice level each time, the probe bit cleared by the soft
       reset and training requested again
   * - ``vga_floor``
     - no noise or jitter; training at 100 uA, then again at 20 uA peak to peak
     - each training ends on its VGA floor with the probe offset back at 4 steps, and the code at
       20 uA is larger (or 7)
   * - ``first_word``
     - reset
     - the first valid word holds neither the first half-word after reset nor anything but two halves
   * - ``dither``
     - 0 ppm, no front-end noise or jitter, 20 us window
     - edge code span at most (2 x 3 + 1) x Kp steps, 7 steps at Kp = 1, with a loop latency of 3 words
   * - ``timeout_cal``
     - offset calibration time-out set to zero, then a soft reset
     - offset flag set, bring-up goes on
   * - ``timeout_lock``
     - data slicers pushed 1 V high once calibrated, so no data transition reaches the votes
     - lock flag set, FAILED
   * - ``timeout_sync``
     - PRBS31 data with the checker on PRBS7
     - sync flag set without the lock flag, FAILED
   * - ``timeout_train``
     - the training request is never answered
     - training flag set, trained low, tracking
   * - ``dcoc_limit``
     - average photocurrent of 250 uA, beyond the 200 uA sink
     - DCOC flag and ``limit`` high

The loop latency of ``dither`` is the 3 words that the logic document counts in its section Loop
latency since the word-rate sums were split over registered stages (``LATENCY_WORDS`` in the
logic bench).

Results with the hand-written set
---------------------------------

These figures come from the model with the hand-written sets, not from a fit, at seed 1,
100 uA peak-to-peak around 70 uA and +100 ppm. The typical set assumes 3 mV rms front-end noise,
1 mV rms slicer noise and 2 ps rms jitter. It is one file, so its soak sweeps time but no parameter.
The cold and hot pair (``model_cold.params`` at -40 °C and 1.71 V, ``model_hot.params`` at 105 °C
and 1.89 V) drifts every parameter along the sweep, with front-end noise rising from 2.6 to 3.6 mV
rms and jitter from 1.8 to 2.4 ps rms.

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - Run
     - Figure
     - Value
   * - ``+mode=train``, typical
     - ``train_time_us``
     - 251.6
   * - ``+mode=soak``, typical
     - ``soak_errors`` in ``soak_bits``
     - 0 in 10,150,176
   * - ``+mode=soak``, cold and hot
     - ``soak_errors`` in ``soak_bits``
     - 0 in 10,150,176
   * - ``+mode=soak +sweep=down``, cold and hot
     - ``soak_errors`` in ``soak_bits``
     - 0 in 10,150,176
   * - ``+mode=soak``, every run above
     - ``soak_retrains``
     - 0
   * - ``+mode=lane +data_start_ps=-125``, typical
     - ``model_eye_height_mv`` at codes 11/0, data code 111
     - 190.8
   * - ``make logic-bench``
     - ``failures`` of 17 cases, ``unknown_outputs``
     - 3, 0

These runs are at 1bca0ae, where training trains the typical set to CTLE 11 and VGA 0 with an
operating offset of 15. With this set every code has an error-free span close to the bisection's
reach of 15 steps on each side, even with the probe offset, so training separates the codes by a
step or two at most. No errors in 1e7 bits is an
estimate at the stated noise and jitter, and says nothing of error rates below about 1e-7.

At seed 1 three cases fail: ``probe_span``, ``asymmetric_spans`` and ``dither``. In that run the
loop's integral winds up over the probes of a training and the edge code turns away from the data,
by up to 2,475 steps during one probe, which the probes of the typical set's nearly open eye don't
see. The same happens at seed 5 without the probe offset, so it is a weakness of the loop filter's
probe and relock rather than of the probe offset (see the note on the CDR running away over a
training's probes). At seed 2, which the bench does not run, 16 cases pass, ``probe_tracking`` at
1.2 steps (limit 2) and ``probe_span`` at 11/11 steps by bisection against 9/9 by the scan, and
``dither`` fails at 6 steps against its bound of 5 without a runaway. It reached its bound at
seed 3 already before these changes, and the cases ahead of it now leave its random sequence at
another point.

Drift at the slow corners
-------------------------

The codes must hold from one end of the temperature and supply sweep to the other without a
retrain. We check it at both slow corners with the codes trained at either end, on the parameter
files of the model bench's runs at ss_cold and ss_hot (four points each, -40 and 105 °C with
1.71 and 1.89 V, process ss). ``+sweep=up`` trains at -40 °C and 1.71 V and sweeps to 105 °C and 1.89 V, and
``+sweep=down`` trains at the hot end and sweeps back. The runs use seed 1, 100 uA peak-to-peak
around 70 uA and +100 ppm, and assume the fitted front-end noise (2.71 mV rms cold, 2.96 mV rms
hot, the largest on the sweep's path), 1 mV rms of slicer noise and 2.65 ps rms of jitter.

The 105 °C, 1.71 V point has the largest noise, 3.11 mV rms, but it lies off the sweep's path,
where the model averages it with the -40 °C, 1.89 V point. The last two rows therefore sweep
temperature alone at 1.71 V, with only the -40 and 105 °C files at that supply.

.. list-table::
   :header-rows: 1
   :widths: 22 18 16 22 22

   * - Files, direction
     - Trained at
     - Codes
     - Margins at training, at the far end (steps)
     - ``soak_errors`` in ``soak_bits``
   * - ss_cold, up
     - -40 °C, 1.71 V
     - 12/0
     - 14/12, 14/12
     - 0 in 10,150,144
   * - ss_cold, down
     - 105 °C, 1.89 V
     - 2/0
     - 15/13, 13/9
     - 0 in 10,150,144
   * - ss_hot, up
     - -40 °C, 1.71 V
     - 12/0
     - 14/12, 15/13
     - 0 in 10,150,144
   * - ss_hot, down
     - 105 °C, 1.89 V
     - 1/0
     - 15/13, 14/11
     - 0 in 10,150,176
   * - ss_cold at 1.71 V, up
     - -40 °C, 1.71 V
     - 12/0
     - 14/12, 13/11
     - 0 in 10,150,144
   * - ss_cold at 1.71 V, down
     - 105 °C, 1.71 V
     - 0/0
     - 14/12, 14/12
     - 0 in 10,150,176

Codes are CTLE/VGA, and margins are early/late from the operating offset of 16 steps. No run
retrained. These runs were made with the training as it was before the probe offset and the
scoring by half the span, and have not been repeated with it. At both ends the codes keep at least 9 steps (about 110 ps) on each side, and the
smallest margin is at the cold end with codes trained hot. At the slow corners every code scores
within three steps of the best, so the chosen code depends on the noise of the bisection: at the
hot end the ss_hot files, fitted from a different start, picked CTLE code 1 where the ss_cold
files picked 2. Along the sweeps the DCOC sink stayed within 69.6 to 70.5 uA and the edge trims
moved at most 4 steps from their calibrated levels.

Each soak is an estimate at the noise and jitter above, and 1e7 error-free bits say nothing of
rates below about 1e-7. The design review also asks for the model's eye at each end to be
compared with the transistors'. The review checks (R9) run the lane bench at the four process
ends that no locked corner holds. The model's eye stays within 2.7% of the transistors' at three
of them and is 21.0% high at ff, 105 °C and 1.71 V, past the 20% of ``model_agreement``.

A run takes about 4 CPU seconds in ``train`` and ``lane`` mode, 40 CPU seconds in ``soak`` mode
and 68 to 75 CPU seconds for the 23 cases. Building the simulator takes about 85 CPU seconds.
