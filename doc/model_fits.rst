Model fits
==========

The real-number model takes every parameter from the block netlists of the corner it runs at.
The fitting script's model mode, ``python3 -m piro.fit model``, runs as the command bench
``model`` (signoff/parts/model.toml) with every leaf block in its ``cell`` list. It builds its
decks around ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and fits at up to five points of the
corner's process: the corner's own temperature and supply, and the four combinations of -40 and
105 C with 1.71 and 1.89 V. Each point gives one parameter file in the run folder. The corner's
own point is fitted first, and the model trains on it from reset
(``build/model/piro_sim +mode=train``). Only a lane that ends trained goes on to the four other
points and the soak over all five (``+mode=soak``), so a fault that stops bring-up costs one fit
and one training run (U5). The script prints ``train_time_us``, ``soak_errors``,
``soak_retrains``, ``soak_bits``, the noise and jitter that the soak assumed, ``fit_points`` and
``fit_misfit_excess_pct``, the worst misfit of its fits against its bound (see "Misfits past their
bounds").
The soak's error count is an estimate from the model with that noise and jitter, not a
transistor result.

Both runs take the corner's stimulus from signoff (``+iph_pp``, ``+iph_avg`` and ``+bit_rate``)
and a fixed ``+seed=1``. The simulator would fall back to its own defaults for a missing one, so
the mode stops instead when the corner lacks a value, when a value is not a positive number, when
the photocurrent would go negative (``iph_avg`` below half of ``iph_pp``) or when a parameter file
was fitted at another bit rate.

A lane that never trains has no train time. The simulator then reports how long bring-up ran,
which ends early when the sequencer gives up (66 us after a CDR lock time-out) and so can lie well
inside the row. The mode prints that figure as ``train_run_us`` instead of ``train_time_us`` and
leaves the other four points and the soak out, because the soak needs a trained lane. The train time and soak rows then fail
for want of a figure, while the bench itself completes.

The dcoc mode (``python3 -m piro.fit dcoc``) stops after the fit and the bring-up at the corner's
own point and adds the front end's operating point. It serves ``make dcoc-range`` outside CI and is
described in the document on the DCOC range. Its fit is strict: on a misfit past its bound it prints
``fit_done = 0`` and no model figure, and ``make dcoc-range`` then fails.

One point is fitted by ``piro.fits.fit_point(settings, folder, temp, vdd, strict=...)``, which
the lane, afe and noise modes call as well. The temperature of a point is set by a ``.temp`` card after the header, and
its supply by the decks' own sources, which are written as numbers. Every deck runs in the
point's folder, two at a time, and a deck that fails, prints an error or runs at the wrong
temperature stops the fit.

Run it at one corner with ``signoff sim signoff/piro.toml model --corner tt``.

Parameter file
--------------

The format is the one the model reads (``piro.params`` writes and checks it, and the model's
reader rejects unknown and missing keys). Gains are magnitudes. The TIA, the CTLE and each VGA
stage invert, and the model composes them so that more light gives a positive
``in_p - in_n``. Frequencies are in Hz, delays in ps, thresholds in mV. The comment lines at
the top of each file record the fit's own checks and its CPU time.

The values below come from the netlists at tt, 27 C and 1.8 V (the extracted TIA sized for
noise, the other blocks' schematics, the slicer as committed in 873ad97), in the run ``signoff
sim signoff/piro.toml model --corner tt`` repeated on the committed logic (see the model results
below). tests/cases/fit_tt.params is that run's file.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Key
     - Fitted from
     - tt, 27 C, 1.8 V
   * - ``front_*``
     - ac of photodiode, bond wire, pad and TIA with the CTLE at code 8 as load: ``tia_out - tia_ref`` over the photocurrent
     - 7612 ohm, one zero at 50 GHz, poles 0.33, 2.43 and 20.3 GHz
   * - ``ctle`` (16 codes)
     - ac of the whole front end at each CTLE code (VGA code 0)
     - code 8: 0.570, zeros 0.24 and 1.22 GHz, poles 0.60, 4.20 (two) and 6.67 GHz
   * - ``vga`` (8 codes)
     - ac at each VGA code (CTLE code 8), cube root of the chain
     - code 0: 1.149, zero 3.16 GHz, three poles at 8.02 GHz
   * - ``data_delay_ps``
     - excess phase of the whole path over the fitted sections, plus the CTLE's large-signal lag
       in the transient of the CTLE polynomial
     - -0.36 ps plus the lag
   * - ``compression_v``
     - DC transfer of the VGA chain at each VGA code
     - 0.61 V (code 0) to 1.19 V (code 7)
   * - ``ctle_square_per_v``, ``ctle_cube_per_v2``
     - transient of the CTLE halves at each CTLE code, driven as the fitted front end gives the lane's bits
     - code 15: a = -0.78 /V, b = -0.32 /V^2; code 0: -0.67 and -0.91
   * - ``dcoc_hz_per_ohm``
     - ac from 10 Hz in each setting, corner over the codes' DC transimpedance, signed by the loop's phase
     - fast 44.3, track 0.110
   * - ``dcoc_range_ua``
     - bisection of the average photocurrent for the limit flag
     - 15.6 to 156.4 uA (9.57 to 256.9 uA with the limit comparator of 9401015, ``make
       dcoc-range``, see the document on the DCOC range)
   * - ``clock_delay_ps``
     - transient of receivers, one interpolator and its buffers
     - 755.2 ps
   * - ``pi_table_ps``
     - one walked segment placed by the eight phases' delays (T2)
     - steps 8.7 to 15.2 ps, INL 10.3 ps
   * - ``slicer_skew_ps``
     - the same transient: clk_d2 against clk_d0, and the table
     - -0.34 to 0 ps
   * - ``slicer_offset_mv``
     - bisection of one slicer's threshold, nominal netlist
     - 0 mV for all eight
   * - ``trim_step_mv``
     - thresholds at trim values +31.5 and -31.5 steps
     - 2.448 mV
   * - ``noise_mv_rms``
     - .noise of the front end at codes 8 and 0, tracking setting
     - 1.94 mV
   * - ``slicer_noise_mv_rms``
     - not simulated, an assumed value
     - 1 mV
   * - ``jitter_ps_rms``
     - not simulated, the budget's clock jitter
     - 2.65 ps

Front end, CTLE and VGA
-----------------------

One deck holds the photodiode (``c_pd``, ``l_bond`` and 0.5 ohm), the front-end level with the
DCOC loop in its tracking setting, and the slicer inputs. It runs 23 ac sweeps from 10 MHz to
10 GHz, every CTLE code at VGA code 0 and every VGA code at CTLE code 8, and writes the TIA,
CTLE and VGA output nodes of both halves. The slicer inputs are stood in for by 100 fF of MIM a
side, as in the front-end benches, because the samplers level (1,080 transistors) made every
operating point and ac run six times slower.

Each section is a gain with real zeros and poles (``piro.polezero``), fitted by
Levenberg-Marquardt on the complex logarithm of the response (log magnitude and unwrapped
phase) from 10 MHz to 4 GHz. The TIA takes two zeros and four poles, the CTLE two and four,
and one VGA stage one and three. Each block's order is chosen at its reset code from a spread
of starts, and every other code starts from its neighbour's fit, so the roots move smoothly
with the code. The VGA section is the cube root of the three-stage chain, since the model
cascades three equal stages.

Sections are voltage ratios between nodes of the same run. The TIA's response moves a little
with the CTLE's input load, and the CTLE's with the VGA's, so each code's section carries the
change it causes upstream against the reset codes. The cascade of sections then equals each
run's whole path, and the fit checks it: the model's cascade, with the pure delay, must match
every one of the 23 runs to within 1 dB and 8 degrees up to 2.5 GHz, or the fit fails. At tt
the worst run misses by 0.28 dB and 1.3 degrees (CTLE code 0). The photodiode, bond wire and pad
roll off with a Q above 0.5 at the slow corners, which real poles follow only to about 0.6 dB
and 4 degrees at ss_cold, and that sets the allowance.

The pure delay is the median slope of the excess phase of the 23 runs over the fitted cascade.
It is under a picosecond, because the sections' own poles carry the path's delay.

At 100 uA the CTLE's inverters slew, and the large-signal response lags what the small-signal
section gives. The transient that fits the CTLE's polynomial (below) measures that lag. Each
code's lag is the shift of its response that the polynomial fit misses least (searched over
+-50 ps), and the median of the codes' lags is added to the pure delay. The polynomial itself is
fitted on the response as simulated (see the note on the model's data-path delay for the fit on
the shifted response, which was tried and not kept). On the lane benches' fits at 2e22e9b the lag is about +17 ps
at ss_cold, +4 to +10 ps at ss_hot and under 2 ps at tt and ff_hot. The lag of the VGA stages is
not measured, since the transient ends at the CTLE's output.

At the four other points the sections keep the orders and root counts of the corner's own
point and start from its roots, because the model blends the points root by root along the
soak.

Compression
-----------

The three VGA stage pairs with their CMFB are driven on the signal half from a self-biased
chain unit (the trip point at which the CTLE output sits) through 300 ohm, and swept over
+-0.6 V in 20 mV steps at every VGA code. ``V tanh(x / V)`` is fitted to the output
difference, where x is the gain at the centre times the input, and the file keeps one V for
each code. Its rms misfit is held to the bound of its code below (see "Misfits past their
bounds" for what happens past it). At tt V runs from 0.76 V at code 0 to 1.19 V at code 7, with misfits from 9.8% (code 0)
to 3.1% (code 7). The limit falls toward the low codes because the load devices that a code
switches in also clamp the swing.

======================  ====  ====  ====  ====  ====  ====  ====  ====
VGA code                0     1     2     3     4     5     6     7
======================  ====  ====  ====  ====  ====  ====  ====  ====
worst clean fit (%)     11.7  10.4  9.3   8.2   7.0   6.0   5.2   4.6
bound (%)               15    13.5  12    10.5  9     7.5   7     6
CMFB fault, ss_hot (%)  14.0  14.1  14.3  14.4  14.5  14.6  14.6  14.5
MIM fault, ss_hot (%)   10.2  9.0   7.4   6.0   4.7   3.7   2.9   2.2
======================  ====  ====  ====  ====  ====  ====  ====  ====

The clean fits are those of 2e22e9b, the circuits with the CTLE's compensated divider: the five
corners' own points in the lane bench, the four drift points of each corner in the model bench,
the stretch points at tt and the noise bench's points at 105 C, 33 fits in all. Code 0 is worst
at ss, -40 C and 1.71 V, code 1 at tt at the same point, codes 2 to 7 at ff and -40 C. Each bound sits a quarter above the worst
clean fit of its code, rounded up to half a percent (``COMPRESSION_MISFIT`` in
``piro/fits.py``).

The planted fault ``tests/faults/cmfb_diode_width.patch`` widens the common-mode hold's diode
devices, and its chain misses the tanh by 14.0 to 14.6% at every code at ss_hot (the afe bench on
a patched copy of 2e22e9b, with the earlier bound of 15% at every code). Any slip that loads the
VGA chain makes the tanh fit worse the way a lower code does, so the fit passes its bound on that
fault from code 1 on (14.1% of V at VGA code 1 against 13.5%). While a misfit past its bound
stopped the bench, that stopped the afe bench at ss_hot before it could judge its row, and
sign-off counts a stopped bench as no catch. Since the design review's W5 the fit goes on and the
bench prints the misfit as a failed figure (below), so the afe bench runs to its rows on this
fault too: on a patched copy of 4de565a it trained ss_hot to CTLE 11 / VGA 5 and read 59.4 dBohm
and 1.49 GHz there (``fit_misfit_excess_pct`` +8.48, VGA code 7 at 14.5% against 6%), and 60.6
dBohm and 1.23 GHz at ss_cold, and signoff's fault check counts the fault as caught by the
transimpedance row (see the note on misfits as failed figures). ``tests/faults/ctle_divider_cap.patch``, a slip ahead of the chain that the fits let
through (its row above), holds a second catch of the afe bench.

At code 0 the input stage limits first and the transfer is not symmetric (it expands slightly
on the positive side before it compresses), which the symmetric fit does not carry. The model
first took V at code 7 for every code, and at the trained codes, which are VGA code 0 at every
corner, it then overstated the compressed eye by up to 38% (see the note on the model's eye at
the trained codes).

CTLE under large signal
-----------------------

The TIA drives the CTLE's signal half alone, and at 100 uA peak to peak its output swings about
0.75 V. The CTLE's main inverter and its low-pass copy then leave their square-law region, so
the CTLE compresses the more-light side and expands the other. We fit this from a short
transient at the bit rate rather than from a DC sweep, because at DC the main path and the
subtracted low-pass path largely cancel (a gain of 0.20 at code 15 at tt), while at the bit rate
the main inverter acts alone.

The first 64 bits of the lane's pattern (16 lead-in bits of PRBS7, then the period's start) at
the corner's ``iph_pp`` pass the fitted front-end section, computed by FFT. Its output, taken
every 20 ps, drives the CTLE's signal half as a PWL source around the TIA reference voltage of
the DCOC balance, and the reference half sits at that voltage. The first VGA stages and their
common-mode hold are the load. One deck runs the even CTLE codes and another the odd ones, two
at a time, each code a 25.6 ns transient with a 20 ps step.

The model's structure is then fitted by linear least squares. The CTLE section of the code (its
zeros and poles at unit gain) filters :math:`v`, :math:`v^2` and :math:`v^3`, and the three
filtered signals and an offset are weighed against ``ctle_s - ctle_r`` from the 16th bit on. The
weights give :math:`a` and :math:`b` of :math:`u = v + a v^2 + b v^3` as the second and third over
the first. At the low codes the CTLE's output saturates at the drive's extremes, and the cubic
then turns back just inside them (at ss_hot, code 0, at 0.38 V of a 0.45 V drive). The model
holds the polynomial at its turning points, so the fit fails only when it turns back within the
middle three quarters of the drive. Its rms residual is held to the bound of its code, a quarter
above the worst clean fit of that code over the same 33 fits, rounded up to half a percent (see
"Misfits past their bounds"). With the divider ahead of the CTLE the misfit is largest at ss_cold and barely depends on
the code.

Residuals (rms, as a share of the response's rms) with the polynomial and, after the slash,
with the linear section alone, from the lane runs' fits at 2e22e9b at each corner's own point
with the corner's own stimulus:

====  =============  =======  =======  =======  =======  ======  ============  =====
Code  tt a / b       tt       ss_hot   ss_cold  ff_cold  ff_hot  tt, 3.2 Gb/s  Bound
====  =============  =======  =======  =======  =======  ======  ============  =====
0     -0.27 / 0.04   2 / 6    5 / 14   9 / 23   1 / 1    1 / 1   2 / 6         12
4     -0.22 / -0.12  1 / 5    5 / 13   10 / 24  1 / 1    1 / 1   2 / 5         13
8     -0.20 / -0.19  1 / 5    4 / 12   11 / 26  1 / 1    1 / 1   1 / 5         14.5
11    -0.20 / -0.19  1 / 5    4 / 12   11 / 26  1 / 1    1 / 1   2 / 5         14.5
12    -0.20 / -0.19  1 / 5    3 / 12   11 / 27  1 / 1    1 / 1   2 / 5         14
13    -0.21 / -0.18  1 / 6    3 / 13   11 / 28  1 / 1    1 / 1   2 / 5         13.5
14    -0.22 / -0.17  2 / 6    3 / 14   11 / 29  1 / 2    1 / 1   2 / 6         14
15    -0.23 / -0.15  2 / 7    3 / 15   12 / 31  1 / 2    1 / 1   2 / 6         15
====  =============  =======  =======  =======  =======  ======  ============  =====

The codes left out have bounds between 12% and 15% (``CTLE_MISFIT`` in ``piro/fits.py``). At
50 uA peak to peak (tt) every code fits within 1.2%.

Misfits past their bounds
-------------------------

The two bounds above (``COMPRESSION_MISFIT`` and ``CTLE_MISFIT``) say how far a clean circuit's
transfer strays from the model's shape. A misfit past its bound means that the model of that
point may misstate the eye, and what follows depends on who asked for the fit:

- In sign-off's own runs (the afe, noise, model and lane modes of ``python3 -m piro.fit``, as
  ``signoff run`` and ``signoff sim`` start them) the fit goes on with what it fitted and records
  its misfits, and the bench runs to its end. Every such bench prints, at every corner, clean or
  not, ``fit_misfit_excess_pct``: the largest misfit minus its bound over the codes of both fits,
  in points of percent, negative when every misfit is inside its bound. The model bench prints the
  worst of its up to five points. A line before the figures names the fit and the code that gave
  it, for example ``worst misfit of the fit at 105 C, 1.71 V: V tanh(x / V) misses the VGA chain's
  DC transfer by 14.1% of V at VGA code 1 (allowed 13.5%), +0.60 points, past its bound``.
- Each of those benches has a stretch row in its part of ``signoff/parts`` (``afe_fit_misfit``,
  ``noise_fit_misfit``, ``model_fit_misfit``, ``lane_fit_misfit``) that records the worst over its
  runs as the figure ``spec.NAME`` and adds no run, and a ``[[goal]]`` with ``max = 0`` on that
  figure, so a run whose rows are all met still fails on a misfit. The lane's stretch runs at
  50 uA and 3.2 Gb/s have stretch rows of their own (``lane_fit_misfit_50ua``,
  ``lane_fit_misfit_3g2``), which record the figure and gate nothing, like those runs' other rows.
- With ``PIRO_STRICT_FITS=1`` the fit is strict: the first misfit past its bound (the CTLE
  polynomial's before the compression's) raises ``FitError`` and the mode stops with exit 1, as
  every fit did before. The make targets that keep a fitted bench's figures outside sign-off set
  it: ``make lane``, ``make lane-dev``, ``make bench-NAME`` and the lane runs of ``make plots``, so
  no figure that they leave comes from a bad fit. ``piro.fits.fit_point`` is strict unless its
  caller passes ``strict=False``.

Either way the parameter file's notes say whether the misfits stayed within their bounds (and
which was nearest) or list those past them, and the ``.json`` beside it keeps the worst as
``misfit`` and those past their bounds as ``loose``. The bounds themselves are unchanged.

DCOC loop
---------

The loop's high-pass corner is its amplifier's unity-gain frequency times the DC gain from the
sink gate to the slicer inputs, so it follows the DC transimpedance Z of the codes. The fit runs
ac from 10 Hz to 100 MHz in each setting at codes 8/0, 0/7 and 15/0, and
the corner is where the response rises through Z / sqrt(2), Z being the product of the fitted
sections' gains. K = corner / Z is taken at the highest-gain codes (0/7), where tracking
matters most. At tt the corners are 403 kHz, 3.78 MHz and 149 kHz (fast) and 0.83, 9.36 and
0.30 kHz (tracking) at 8/0, 0/7 and 15/0. K holds at the
bench's average photocurrent (70 uA), since the sink's transconductance sets it.

Every corner is signed. A loop wired as positive feedback (the sense inputs swapped, as in R3 of
the design review) has the same magnitude, since ``|s / (s - K)|`` equals ``|s / (s + K)|``, so the fit
reads the phase at 10 Hz against the phase a decade above the corner. A stable loop leads by up to
90 degrees (less where the integrator's own pole flattens the response, as in the fast setting),
and an unstable one lags by 90 to 180 degrees. The fit writes ``dcoc_hz_per_ohm`` negative for an
unstable loop, and stops if the phase difference falls between the two (within 15 degrees of -45 or of 135).

A positive-feedback loop has three operating points, the balance and both rails, and ngspice's
gmin stepping took it to a rail at most codes and points, where the chain has no gain. So every
point starts with two short decks. The first sweeps the sink gate with the loop open (pad and TIA
alone, photodiode at ``iph_avg``) and takes the gate voltage at which the TIA output crosses its
reference. The second solves the front end with its DCOC gate held there by a source, in both
settings at each of the three code pairs, and writes every node's voltage (``wrnodev``). Each
DCOC sweep is then a deck of its own that starts from its own balance through ``.nodeset``
lines, and the front-end and sink-range decks start from the balance at the reset codes. The
chain and the amplifier move with the codes and the setting, and one set of nodesets for all of
them still left some sweeps at a rail. A stable loop has a single operating point, which the
nodesets only help ngspice to find.

The model integrates the sink towards the average photocurrent with a step of 2 pi K Z UI per bit,
so a negative K makes every step push the sink away. It runs to an end of its range within a few
microseconds and stays there, the limit flag is raised, and the lane can't train. On the model's
typical set with both constants negated, the simulator's train mode ended untrained with
``err_flags`` 18 (CDR lock time-out and DCOC at its limit) after 66 us.

The sink range is the average photocurrent at which the limit flag rises, found by bisection
at each end (seven steps each) with the loop in its fast setting. Note that the loop still
cancels the average beyond the flag's range, so the model, which saturates the loop at the
range, is pessimistic there.

Clock path and interpolator table
---------------------------------

The clock deck holds the eight bench phases (50 ps edges behind 50 ohm), the eight receivers,
one interpolator and the four buffers that interpolator 0 drives. The other three interpolators
on each phase are stood in for by 24 fF of MIM, a slicer's clock input by 15 fF and the
retimer and demultiplexer tree by 130 and 150 fF, as in the clocking benches. Every select and
weight line and its complement is driven as a logic output (1 kohm, 50 ps edges).

A short run at code 0 first places clk_d0's edges. It runs the lane's own clocking level
(``top/clocking.sp``, with all four interpolators on the same lines and every slicer's clock
input as 15 fF) for three and a half periods, since the MIM stand-ins follow the capacitor corner
and the gates they stand for don't: at ss_cold the one-interpolator deck put clk_d0 26 ps later
than the whole level. The walk then steps through codes 0 to 16 on the one-interpolator deck, one
step every period plus one code's worth of time, so that each change lands a quarter period after
an edge, clear of the interpolator's mixing. The sampling instant is clk_d0 crossing half the
supply at its slicer. ``clock_delay_ps`` is that instant at code 0 in the short run's third edge,
once the receivers have settled, less ck0's 50% source edge, modulo the clock period. The walk
gives the table's shape and the phases' spacing. The note on the model's clock at the slow
corners has the lane runs that showed the difference.

The table follows T2 of the design review. Within a segment the later phase always has f of
the 16 units, so every segment takes the walked segment's shape (its instants over its span).
Segment k runs from the delay of phase k to that of phase k + 1, both measured at the receiver
outputs in the same run, and odd phases add the extra delay of the odd multiplexer (the walked
code 16 against phase 1).

The skews come from the same run. The interpolator's second output (clk_d2) gives d2's skew,
and d1 and d3 take the table two phases on, since interpolator 1 is interpolator 0 with its
inputs rotated by two phases. The edge interpolators are copies with matched loads, so e_k
repeats d_k. At tt, d2 is 0.22 ps early and d1 0.34 ps early.

Check of the segment table (T2)
-------------------------------

``make pi-table-check`` runs ``python3 -m piro.pi_check`` as a command bench at tt: it builds
the table from one walked segment as above, then walks all 128 codes in one transient of the
same deck and compares the two. Its run at tt (schematic) gave:

==========================================  ==========
Figure                                      tt
==========================================  ==========
largest difference, segment table to walk   0.46 ps
rms difference                              0.29 ps
code of the largest difference              81
INL of the full walk                        9.9 ps
INL of the segment table                    10.3 ps
smallest and largest step of the full walk  8.7 and 15.1 ps
CPU time, both walks                        137 s
==========================================  ==========

The segments differ from each other by well under a picosecond on the schematic, where the
eight phases are equally loaded, so the segment table stands for the full walk. The check
does not cover a drawn clocking level, whose phases will differ more.

Slicer
------

One slicer is clocked at 625 MHz (40 ps edges behind 50 ohm), fed through 300 ohm at the
chain's trip point and loaded by a retimer input. Its threshold is found by bisection (nine
steps, each a two-cycle transient whose second decision counts) at trim values +0.5, -0.5,
+31.5 and -31.5 steps, with the trim lines driven as the logic drives them (``sign_b`` and
``lvl[4:0]``). The offset is the mean of the first two and the step is the span of the last two
over 63.

A command bench gets a mismatch sample only when a row with ``samples`` runs it, and the model
rows have none, so ``$SIGNOFF_HEADER`` holds the nominal models here. The slicers are identical
on the nominal netlist, so one slicer gives all eight offsets, which are the systematic offset
(0 mV at tt). The mismatch is judged by the slicer bench's own row.

Note that the ladder is not even. In the repeated tt run below the threshold at +-0.5 steps sits
at +-0.81 mV against +-1.22 mV from the average step of 2.45 mV, so the step through zero is
about 1.6 mV. In the ss_cold run below (-40 C, 1.71 V, with the slicer's working copy before
a6c7e37) the average step is 1.72 mV, the range +-54.1 mV and the step through zero only
0.38 mV. The model's trim is linear in the code, so it
places the codes near zero up to about 0.7 mV away from the transistors' thresholds.

Noise and jitter
----------------

``noise_mv_rms`` is the output noise of the front-end deck at the slicer inputs, integrated
from 100 kHz to 2.5 GHz at the reset codes (8/0) in the tracking setting. It moves with the
codes, which the file does not carry.

Two figures are not simulated. The slicer's own noise is an assumed 1 mV rms, because
ngspice's devices are silent in transient and a .noise of the latch has no decision to refer
to. The jitter is the budget's clock jitter, seven stages of 1 ps rms added in quadrature
(2.65 ps rms), not a .noise of the clock path. Every soak result rests on both.

Model results
-------------

The model bench's runs gave the following. Training and the soak are the model's, so the soak's
error count is an estimate of 10^7 bits with the front end's fitted noise, the assumed 1 mV of
slicer noise and 2.65 ps rms of jitter, not a transistor result. Every row comes from
``signoff sim signoff/piro.toml model --corner CORNER`` (extracted TIA, other blocks schematic),
run with the CTLE's input polynomial on the tree at e70b3b6 with the working copies of the
slicer and the logic that were in progress then, two benches at a time.

=========  ======  =============  ===========  =============  ===========  ============  =========  ==========
Corner     Points  train_time_us  soak_errors  soak_retrains  soak_bits    noise_mv_rms  CPU (min)  Wall (min)
=========  ======  =============  ===========  =============  ===========  ============  =========  ==========
tt         5       249.6          0            0              1.015e7      1.94          21.0       14.3
ss_hot     4       265.6          0            0              1.015e7      2.85          17.8       12.4
ss_cold    4       264.6          0            0              1.015e7      2.85          18.0       12.1
ff_cold    4       250.6          0            0              1.015e7      1.14          20.3       13.2
ff_hot     4       250.6          0            0              1.015e7      1.14          18.4       11.8
=========  ======  =============  ===========  =============  ===========  ============  =========  ==========

tt and ff_hot were run again on the logic as committed in 2a13f9c (with the model at f7a97f6)
and gave the same training and soak figures, in 22.5 and 20.0 CPU minutes.
With bring-up first, ``signoff sim signoff/piro.toml model --corner tt --at iph_pp=100e-6 --at
bit_rate=2.5e9 -j 1`` at c78e1d2 gave the same figures again (249.6 us, 0 errors and 0 retrains in
1.015e7 bits), in 31.4 CPU minutes with both of the fit's decks held to one core of a loaded
machine (337 to 355 CPU seconds a point).

The soak's noise is the highest blend of the points' own figures along the sweep, so it differs
from the corner's own ``noise_mv_rms``. Every fit stayed inside its bounds: the CTLE polynomial's
worst misfit was 41% at code 15 at ss, -40 C and 1.71 V (bound 46%), and the compression's
14.3% at VGA code 0 at the same point.

Planted fault
-------------

tests/faults/dcoc_sense_swapped.patch swaps the filtered sense inputs at the DCOC amplifier's
input pair (``filt_n`` on XM1 and ``filt_p`` on XM2), so the gate falls as ``sense_p - sense_n``
rises and the loop is positive feedback. signoff/parts/model.toml lists it with
``fails = "spec:train_time"``. It needs no build step, because the bench reads the blocks
through signoff's netlist.

The model bench at tt on a patched copy of e70b3b6 with the CTLE's input polynomial completed.
The fit wrote ``dcoc_hz_per_ohm`` fast -99.9 and track -0.152 at tt, 27 C. On the model the sink,
which integrates the output with the loop's own sign, ran to its range limit and the lane did not
train.

=============  ====================  =====================================  ===============================
Figure         Clean tree            With the patch                         With the patch, bring-up first
=============  ====================  =====================================  ===============================
trained        1                     0                                      0
err_flags      0                     18 (CDR lock time-out, DCOC at limit)  18
train_time_us  249.6                 not printed (train_run_us 66.2)        not printed (train_run_us 66.2)
soak rows      0 errors, 0 retrains  not run                                not run
points fitted  5                     5                                      1
CPU minutes    21.0                  20.0                                   5.7
=============  ====================  =====================================  ===============================

Every column comes from ``signoff sim signoff/piro.toml model --corner tt`` (extracted TIA, other
blocks schematic), the clean one in the repository and the patched ones in a copy. The last
column is the bench with bring-up first, at c78e1d2 with ``--at iph_pp=100e-6 --at
bit_rate=2.5e9 -j 1`` and the run held to one core, where the fault now costs one fit and one
training run in place of five fits. The train_time row passes in the first column and fails for
want of a figure in the others.

CPU time
--------

Measured in the model bench's run at tt (schematic blocks, extracted TIA), one ngspice thread a
deck and two decks at a time, with other benches sharing the cores. The figures per point are the
range over the five points.

===================================  ================  ============
Step                                 CPU seconds       Share
===================================  ================  ============
DCOC balance, open and held          4.6 to 7.2        per point
front-end ac and noise               6.0 to 7.6        per point
DCOC ac, six decks                   9.0 to 11.2       per point
sink range                           3.6 to 4.9        per point
compression, eight VGA codes         5.0 to 9.3        per point
slicer thresholds                    8.4 to 11.8       per point
clock walk with its placing run      39 to 49          per point
CTLE large signal, two decks         108 to 155        per point
one point                            195 to 255        per point
training on the model                about 10          once
soak on the model                    about 165         once
model mode at tt, five points        1,259 (21.0 min)  14.3 min wall
model mode at ff_cold, four points   1,216 (20.3 min)  13.2 min wall
===================================  ================  ============

The CTLE's two decks run side by side after the others, so they add about a minute and a half of
wall time a point. Stepping the chain at 64 points a bit made the soak about four times slower
than the pulse sums it replaced. One point took 181 to 295 CPU seconds over the five
corners, inside the goal of 12 CPU minutes a fit, and the model bench 17.8 to 21.0 CPU minutes and
11.8 to 14.3 minutes of wall time, against its ``minutes`` of 30.
