Noise and timing budget
=======================

The budget takes the figures that the benches print at one corner, adds up what closes the eye
at the data slicers, and says how much of the eye is left at a bit error ratio of 1e-12. It also
derives the CDR's jitter transfer from the loop filter's gains and the loop latency. It is a
small Python package, ``budget/``, run as ``python3 -m budget FIGURES``. ``make budget`` runs
it on every ``budget/figures_CORNER.toml`` and ``make budget-plot`` redraws
``doc/plots/jitter_transfer.png``.

A figures file holds one ``name = value`` a line, and every line must end in a comment that
names the run the value comes from (command, corner, revision, and whether the source was the
schematic, the extracted TIA or the model). A missing figure, an unknown name, a value that is
not a finite number, a line without its comment or a figure given twice stops the budget with an
error and a non-zero exit. Every figure is printed back as ``name = value``, in the units its
name gives.

The three figures files are for ss_hot and ss_cold, where the specification holds the eye rows,
and for tt. They are written by ``python3 -m budget.generate`` (``make budget-figures
REVISION=R``) from the folder of a whole sign-off run of revision R, and they are not edited by
hand. The files in the repository come from the run of ``.ci/run`` on a clean clone of revision
9af7761, and their first lines and every figure's comment say so. From that run the generator
takes the eye from the lane bench (extracted TIA), the front-end noise from the noise bench
(extracted TIA), the slicer's residual offset from the slicer bench's mismatch samples
(schematic), and the interpolator table and the soak from the model bench. The DCOC amplifier's
offsets and the interpolator's half-period error have no bench in the sign-off run, so they are
written in from the block runs that document them, and the assumed terms carry the reason they
are assumed.

The noise figures at every corner, ss_cold and tt included, come from the noise bench of that run
at 105 C. The sign-off run holds the noise row at 105 C only and has no noise run at -40 C or
27 C, so the cold corner's budget takes the hot figure, which is the larger. In the model bench
of the same run, the .noise of the ss front end at the reset codes (8/0) and 1.71 V gives
2.70 mV rms at 105 C against 2.40 mV at -40 C. The noise bench runs ss_hot and ss_cold at the
same process, supply and temperature, so the two carry the same noise figures. It trains on the
model fitted at 105 C and arrives at CTLE 15 / VGA 0 at both processes, the codes that the lane
trained to at all three corners.

Noise
-----

Noise adds in power. The front end's share is the rms output noise of the noise bench to
2.5 GHz at the trained codes, with the extracted TIA. The slicer's own noise is the 1 mV rms
that the model assumes. We refer the sum to the photocurrent by dividing it by the midband
transimpedance of the same deck, which is how the architecture writes its noise budget, and we
split the front end by the bench's share of the output noise power of each block.

.. list-table:: noise at the slicer inputs and referred to the photocurrent,
   noise bench at 105 C at 9af7761
   :header-rows: 1

   * - Term
     - ss_hot
     - ss_cold
     - tt
   * - Temperature of the noise run
     - 105 C
     - 105 C (corner at -40 C)
     - 105 C (corner at 27 C)
   * - Trained CTLE / VGA codes
     - 15 / 0
     - 15 / 0
     - 15 / 0
   * - Midband transimpedance
     - 67.12 dBohm
     - 67.12 dBohm
     - 64.07 dBohm
   * - Front-end output noise
     - 2.53 mV
     - 2.53 mV
     - 1.76 mV
   * - Slicer noise (assumed)
     - 1 mV
     - 1 mV
     - 1 mV
   * - Sum at the slicer inputs
     - 2.72 mV
     - 2.72 mV
     - 2.02 mV
   * - Front end referred to the input
     - 1.116 uA
     - 1.116 uA
     - 1.099 uA
   * - of which the TIA, with RF, sink, dummy and pad
     - 0.525 uA
     - 0.525 uA
     - 0.406 uA
   * - of which the CTLE and VGA
     - 0.972 uA
     - 0.972 uA
     - 1.006 uA
   * - Sum referred to the input
     - 1.200 uA
     - 1.200 uA
     - 1.264 uA

The architecture's noise budget gives the TIA group (RF 0.1 uA, inverter 0.25 uA, sink 0.15 uA and
dummy 0.25 uA) 0.397 uA in rms, and the CTLE and VGA 0.15 uA, which is 0.424 uA for the front end
(the architecture writes 0.45 uA). The TIA group lands on its budget at tt (0.406 uA) and a third
above it at ss (0.525 uA), but the CTLE and VGA take six to seven times theirs and make up 76% (ss)
to 84% (tt) of the front end's output noise power. Training picks the CTLE's highest boost, code
15, at all three corners of the budget, and there the CTLE and VGA boost well above the TIA pole.
The front end referred to the input is 1.10 to 1.12 uA, so the specification's 1.5 uA at 105 C is
met with about a quarter to spare, though it is far above the architecture's 0.45 uA. With the
slicer's assumed 1 mV added the sum is 1.20 to 1.26 uA. The slicer weighs more at tt because the
transimpedance at the trained codes is 3 dB lower there than at ss.

Eye height
----------

The lane's eye height is taken without noise, at the data slicers' own sampling instants, over
the 127 bits of one PRBS7 period. Besides noise, three terms close it:

- the slicer's residual offset after trim, the worst of the slicer bench's mismatch samples,
- the DCOC amplifier's offset, which reaches the slicers unchanged (its tracking offset plus three
  sigma of its mismatch),
- baseline wander of PRBS31 through the DCOC high-pass, taken as 6% of the linear swing
  (photocurrent swing times transimpedance), which is the bound that the tracking setting was
  designed for in the design review (R8).

The offsets move the threshold towards one side, so each costs twice its value in eye height, and
the wander costs its peak-to-peak value. The noise costs 2Q times its rms, with Q = 7.03 for
1e-12 in one Gaussian tail.

.. list-table:: eye height, lane, slicer and noise benches at 9af7761
   :header-rows: 1

   * - Term (mV)
     - ss_hot
     - ss_cold
     - tt
   * - Eye height, lane, noiseless
     - 206.2
     - 200.2
     - 140.3
   * - Slicer residual offset, worst of 30 samples
     - 2.4
     - 3.4
     - 4.4
   * - DCOC offset, tracking plus 3 sigma of 2.4 mV
     - 9.2 (2.0 assumed)
     - 8.2
     - 8.2
   * - Baseline wander (6% of the linear swing)
     - 13.6 of 227
     - 13.6 of 227
     - 9.6 of 160
   * - Static terms in all
     - 36.8
     - 36.8
     - 34.7
   * - Noise at Q = 7.03
     - 38.3
     - 38.3
     - 28.4
   * - Height left at 1e-12
     - 131.1
     - 125.2
     - 77.1

The eye height has room at every corner. The slow corners keep 125 to 131 mV at 1e-12, and tt
keeps 77 mV, since its lane eye (140.3 mV) is the smallest of the three. Put another way, half
the eye less the static terms is 26 (tt) to 31 (ss_hot) times the rms noise, where 1e-12 needs
7.03.

The slicer's residual offset is well inside the specification's own 10 mV row. The slicer
bench's 30 mismatch samples in this run give 2.375 mV at ss_hot, 3.375 mV at ss_cold and
4.375 mV at tt, and 2.4 to 5.9 mV over the five corners, now that the slicer benches take their
common mode from the chain's own ``cmfb`` block (the Slicer document, sections Common mode of
the benches and Residual offset with mismatch).

The linear swing at ss_cold is that of the 105 C noise run. The afe bench of the same run gives
65.60 dBohm at ss_cold itself (-40 C, CTLE 15 / VGA 0, extracted TIA), 1.5 dB lower, so the
wander there would be 11.4 mV rather than 13.6 mV, and the budget errs on the safe side.

Timing
------

The architecture's timing budget lists the terms that move the data slicers' sampling instant
away from where the CDR means it to be. We add the deterministic ones peak to peak and the random
jitter as 2Q times its rms:

- CDR dither, (2 x latency + 1) x Kp interpolator steps (design review T4). The logic counts its
  loop latency as 3 words since its word-rate sums were split (the logic's document, section
  Loop latency, at 80335ba), and training keeps Kp at 1 step of 12.5 ps, so the dither is 7
  steps, 87.5 ps.
- Interpolator INL, the peak-to-peak deviation of the fitted step table from the ideal line, from
  the model bench's fit at the corner's own temperature and supply in the same run (schematic
  clocking). At tt such a table is within 0.46 ps of a full 128-code walk (the Model fits
  document, section Check of the segment table).
- Skew between interpolators, 20 ps as budgeted. The clocking bench has no mismatch run, so its
  0.16 ps says nothing about it.
- The error of the half-period spacing between an interpolator's two outputs, from the
  interpolator linearity bench (0.1 ps at tt, 2.5 ps at ss_cold, and the ss_cold figure at ss_hot,
  where the bench was not run). This stands for the duty cycle, since only rising edges are used
  downstream.
- Slicer aperture, 20 ps as budgeted, not simulated.
- Clock jitter, 2.65 ps rms (seven stages of 1 ps rms), as budgeted and as in the model, not
  simulated.

.. list-table:: timing, in ps unless marked, lane and model benches at 9af7761
   :header-rows: 1

   * - Term
     - ss_hot
     - ss_cold
     - tt
   * - CDR dither
     - 87.5
     - 87.5
     - 87.5
   * - Interpolator INL, peak to peak
     - 7.2
     - 16.0
     - 12.3
   * - Skew between interpolators (assumed)
     - 20
     - 20
     - 20
   * - Half-period error
     - 2.5
     - 2.5
     - 0.1
   * - Slicer aperture (assumed)
     - 20
     - 20
     - 20
   * - Deterministic sum
     - 137.2
     - 146.0
     - 139.9
   * - Jitter at Q = 7.03, 2.65 ps rms
     - 37.3
     - 37.3
     - 37.3
   * - Timing sum
     - 174.5 (0.436 UI)
     - 183.3 (0.458 UI)
     - 177.2 (0.443 UI)
   * - Eye width, lane, noiseless
     - 374 (0.935 UI)
     - 359 (0.8975 UI)
     - 392 (0.98 UI)
   * - Width left at 1e-12
     - 0.499 UI
     - 0.439 UI
     - 0.537 UI
   * - Lane's sampling instant minus eye centre
     - -26.6
     - -10.4
     - -39.8
   * - Left on the worse side
     - 73.2
     - 77.5
     - 67.6

The architecture puts the timing sum at 0.26 to 0.32 UI of the 0.5 UI eye at one word of
latency. Counted its way, with the jitter as 7 ps peak to peak and 20 ps of INL, the 3-word
latency gives 0.386 UI, as the design review expected for the split sums. At 1e-12, however,
2.65 ps rms takes 37 ps rather than 7, and the sum is 0.44 to 0.46 UI, which leaves 0.04 to
0.06 UI of the specification's 0.5 UI eye. The lanes' eyes are far wider than 0.5 UI, so the
real limit is the worse side. The trained data codes sample early at all three corners, by 27 ps at
ss_hot, 10 ps at ss_cold and 40 ps at tt, and that leaves 68 to 77 ps beyond half the timing sum.
The lane measures its eye at fixed codes, so the dither is not in the lane's eye width and the
budget counts it in full.

The budget does not turn the voltage noise into timing jitter at the crossings, because no bench
prints the slope of the signal there, and the bench clocks carry no jitter of their own.

CDR jitter transfer
-------------------

The CDR votes once a word (12.8 ns) and moves its phase by Kp steps and the integral, so we
model it at the word rate. The phase detector is a relay, and in lock the loop limit-cycles with
the dither above, so we linearise the relay about that limit cycle. Across the cycle the phase
error is spread about evenly over the dither, plus the noise of the word's majority vote. With N
transitions a word (16 for PRBS, half of the 32 bits), the vote behaves like a single sample with
Gaussian spread sigma_w = sigma sqrt(pi/2) / sqrt(N), which is 0.83 ps for 2.65 ps rms. The mean
vote per ps of phase error is then

.. math::

   K_d = \frac{\mathrm{erf}\left(A / \sqrt{2}\,\sigma_w\right)}{A}, \qquad
   A = \tfrac12 (2L + 1)\,K_p\,\Delta

with :math:`\Delta` the 12.5 ps step and L the latency. A vote of word n changes the phase that
samples word n + 1 + L, so the loop gain is

.. math::

   G(z) = K_d\,\Delta \left(K_p + \frac{K_i}{1 - z^{-1}}\right) \frac{z^{-(1+L)}}{1 - z^{-1}},
   \qquad H = \frac{G}{1 + G}

and H is the recovered phase over the input jitter. The same model without its relay (L = 0,
Ki = 0) is a first-order loop, and the tests check its bandwidth against the hand result. Its
short relay simulation also gives exactly (2L + 1) Kp steps of limit cycle at latencies 0 to 3.

Note that while the dither dominates the jitter, K_d Kp Delta is 2 / (2L + 1) whatever Kp is,
0.29 at the latency of 3 words. Kp then scales the dither but not the bandwidth, and the latency
alone sets the peaking. With Kp = 1, Ki = 2^-6 steps a word a vote and L = 3 the transfer has a
-3 dB bandwidth of 7.7 MHz and peaks by 8.3 dB near 4.6 MHz. A word-level simulation of the relay
loop itself (fixed seed, 30 ps pp of sinusoidal jitter, quantised to whole steps) follows the
linear model within 1 dB up to 3 MHz. It peaks by 10.3 dB at 4 MHz, against 8.3 dB at 4.6 MHz in
the linear model, and above the peak it falls off later, lying 3 to 8 dB above the linear model
from 6 to 10 MHz and within 4 dB of it from 15 to 30 MHz. The relay loop's gain depends on
the amplitude, so these figures hold for jitter small against the dither.

.. image:: plots/jitter_transfer.png
   :alt: Jitter transfer and jitter tolerance of the CDR

The plot is drawn by ``make budget-plot`` (``python3 -m budget.plot``) from the ss_hot and ss_cold
figures files and the relay simulation. It comes from the budget's own model of the loop, not
from the logic bench or the transistors.

The lower half is the sinusoidal jitter that the loop tolerates: the amplitude whose tracking
error, the input times 1 - H, uses up the margin on the worse side. Far above the loop it is twice
that margin, 0.37 UI pp at ss_hot and 0.39 UI pp at ss_cold. Near the peaking it drops to 0.107 and
0.114 UI pp at 4.8 MHz. Below about 3 MHz the proportional path's slew, one step a word, limits it
first: at 1 UI pp it follows up to 777 kHz. That line leaves out the integral path, which can
follow larger amplitudes below its zero near 190 kHz. No row of the specification names a jitter
tolerance or a transfer bandwidth, so these figures are printed and judge nothing.

Beside the model
----------------

The model's soak runs at its own assumptions, and the budget's sums can be set beside them. Both
sets of figures come from the run of 9af7761, the model's from the model bench and the budget's
from the noise bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ss_cold
     - tt
   * - Model noise, front end plus 1 mV slicer
     - 2.71 mV
     - 2.71 mV
     - 2.01 mV
   * - Budget noise at the trained codes
     - 2.72 mV
     - 2.72 mV
     - 2.02 mV
   * - Model jitter and budget jitter (both assumed)
     - 2.65 ps
     - 2.65 ps
     - 2.65 ps
   * - Soak, PRBS31 with the sweep
     - 0 errors in 10,150,176 bits
     - 0 errors in 10,150,144 bits
     - 0 errors in 10,150,144 bits
   * - Margin left at the far end of the soak, early / late
     - 162.5 / 162.5 ps
     - 162.5 / 175 ps
     - 162.5 / 187.5 ps

The model's front-end noise is the .noise of the front end at the reset codes (8/0), and the soak
takes the largest along its sweep from -40 C and 1.71 V to 105 C and 1.89 V, which is the hot end
(the Lane model document, section Drift). It lies within 1% below the budget's figure at the
trained codes at every corner, so the soak and the budget see about the same noise. The soak's
error count is an estimate from the model with that noise and jitter. With no error in about
1.015e7 bits the error ratio is below 3e-7 at 95% confidence, and the soak says nothing about
1e-12. Its margins are the training bisection's, where one error in 1,024 bits counts, so they are
taken near 1e-3 and include the dither, and they can't be compared with the budget's margins at
1e-12 directly.

What was not measured
---------------------

These terms have no figure of their own at the corner, and the budget assumes them or takes one
from elsewhere. Each figures file says the same in its comments. Two more are taken from the block
documents without a new run: the DCOC amplifier's offsets and the interpolator's half-period error.
Their runs predate later changes to those blocks (the DCOC capacitor scaled with RF, the
interpolator decode moved into the logic), and the figures files name the revision at which each
was written down.

.. list-table::
   :header-rows: 1

   * - Term
     - Value taken
     - Why
   * - Slicer noise
     - 1 mV rms
     - ngspice's devices are silent in transient, and the latch has no .noise to refer to
   * - Clock jitter
     - 2.65 ps rms
     - the clock path has had no noise run
   * - Skew between interpolators
     - 20 ps
     - no mismatch run of the clocking level
   * - Slicer aperture
     - 20 ps
     - no bench measures it
   * - Baseline wander
     - 6% of the linear swing
     - no PRBS31 run through the transistor front end
   * - DCOC offset
     - 2.0 mV at ss_hot, and the 2.4 mV sigma of tt at every corner
     - the DCOC amplifier bench ran at tt and ss_cold, and its mismatch run at tt only
   * - Half-period error at ss_hot
     - ss_cold's 2.5 ps
     - the interpolator linearity bench ran at tt and ss_cold
   * - Front-end noise at ss_cold and tt
     - the noise bench at 105 C
     - the sign-off run holds the noise row at 105 C only
