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

There are three figures files: ss_hot and ss_cold, where the specification holds the eye rows,
and tt. Their eye figures come from the lane runs at revision 7b6a89e that the project's results
table gives. The front-end noise at ss_hot is from the noise bench's own run at 105 C at that
revision. At ss_cold and tt the noise bench was run again for the budget at e70b3b6, whose blocks
are the same as 7b6a89e's, at the corner's own temperature
(``signoff sim signoff/piro.toml noise --corner ss_cold --at temp=-40`` and
``--corner tt --at temp=27``), because the noise row itself is held at 105 C. Both trained to the
codes that the lane used (15/0 and 15/2).

Noise
-----

Noise adds in power. The front end's share is the rms output noise of the noise bench to
2.5 GHz at the trained codes, with the extracted TIA. The slicer's own noise is the 1 mV rms
that the model assumes. We refer the sum to the photocurrent by dividing it by the midband
transimpedance of the same deck, which is how the architecture writes its noise budget, and we
split the front end by the bench's share of the output noise power of each block.

.. list-table:: noise at the slicer inputs and referred to the photocurrent
   :header-rows: 1

   * - Term
     - ss_hot (105 C)
     - ss_cold (-40 C)
     - tt (27 C)
   * - Trained CTLE / VGA codes
     - 13 / 0
     - 15 / 0
     - 15 / 2
   * - Midband transimpedance
     - 74.43 dBohm
     - 69.15 dBohm
     - 71.47 dBohm
   * - Front-end output noise
     - 2.62 mV
     - 2.00 mV
     - 2.15 mV
   * - Slicer noise (assumed)
     - 1 mV
     - 1 mV
     - 1 mV
   * - Sum at the slicer inputs
     - 2.80 mV
     - 2.23 mV
     - 2.37 mV
   * - Front end referred to the input
     - 0.497 uA
     - 0.696 uA
     - 0.574 uA
   * - of which the TIA, with RF, sink and dummy
     - 0.397 uA
     - 0.511 uA
     - 0.374 uA
   * - of which the CTLE and VGA
     - 0.293 uA
     - 0.466 uA
     - 0.429 uA
   * - Sum referred to the input
     - 0.532 uA
     - 0.778 uA
     - 0.633 uA

The architecture's noise budget gives the TIA group (RF 0.1 uA, inverter 0.25 uA, sink 0.15 uA
and dummy 0.25 uA) 0.397 uA in rms, and the CTLE and VGA 0.15 uA, which is 0.424 uA for the front
end (the architecture writes 0.45 uA). At 105 C the TIA group lands exactly on its budget,
but the CTLE and VGA take twice theirs. They boost well above the TIA pole at the codes that
training now picks. At ss_cold the input-referred noise is larger than hot, because the trained
transimpedance is 5 dB lower there while the CTLE runs at its highest boost. None of this is near
the specification's 1.5 uA, which is judged at 105 C.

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

.. list-table:: eye height
   :header-rows: 1

   * - Term (mV)
     - ss_hot
     - ss_cold
     - tt
   * - Eye height, lane, noiseless
     - 336.8
     - 217.5
     - 279.8
   * - Slicer residual offset, worst of 30 samples
     - 14.6
     - 13.9
     - 10.6
   * - DCOC offset, tracking plus 3 sigma of 2.4 mV
     - 9.2 (2.0 assumed)
     - 8.2
     - 7.9
   * - Baseline wander (6% of the linear swing)
     - 31.6 of 527
     - 17.2 of 287
     - 22.5 of 375
   * - Static terms in all
     - 79.2
     - 61.4
     - 59.5
   * - Noise at Q = 7.03
     - 39.4
     - 31.4
     - 33.4
   * - Height left at 1e-12
     - 218.2
     - 124.7
     - 187.0

The eye height has plenty of room at every corner. Note that the slicer's residual offset misses
the specification's own 10 mV row at all three corners (the slicer bench's 30 mismatch samples
with the trim decoding in the logic, recorded at 4221a0b), and the budget carries the measured
value.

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
  the model bench's fit at the corner's own temperature and supply. At tt this table is within
  0.46 ps of a full 128-code walk (the check of the segment table in the model fits document).
- Skew between interpolators, 20 ps as budgeted. The clocking bench has no mismatch run, so its
  0.16 ps says nothing about it.
- The error of the half-period spacing between an interpolator's two outputs, from the
  interpolator linearity bench (0.1 ps at tt, 2.5 ps at ss_cold, and the ss_cold figure at ss_hot,
  where the bench was not run). This stands for the duty cycle, since only rising edges are used
  downstream.
- Slicer aperture, 20 ps as budgeted, not simulated.
- Clock jitter, 2.65 ps rms (seven stages of 1 ps rms), as budgeted and as in the model, not
  simulated.

.. list-table:: timing, in ps unless marked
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
     - 7.4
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
     - 137.4
     - 146.0
     - 139.9
   * - Jitter at Q = 7.03, 2.65 ps rms
     - 37.3
     - 37.3
     - 37.3
   * - Timing sum
     - 174.7 (0.437 UI)
     - 183.2 (0.458 UI)
     - 177.2 (0.443 UI)
   * - Eye width, lane, noiseless
     - 340 (0.85 UI)
     - 338 (0.845 UI)
     - 360 (0.90 UI)
   * - Width left at 1e-12
     - 0.413 UI
     - 0.387 UI
     - 0.457 UI
   * - Lane's sampling instant minus eye centre
     - -51.3
     - -48.0
     - -35.4
   * - Left on the worse side
     - 31.4
     - 29.4
     - 56.0

The architecture puts the timing sum at 0.26 to 0.32 UI of the 0.5 UI eye at one word of
latency. Counted its way, with the jitter as 7 ps peak to peak and 20 ps of INL, the 3-word
latency gives 0.386 UI, as the design review expected for the split sums. At 1e-12, however,
2.65 ps rms takes 37 ps rather than 7, and the sum is 0.44 to 0.46 UI, which leaves 0.04 to
0.06 UI of the specification's 0.5 UI eye. The lanes' eyes are far wider than 0.5 UI, so the
real limit is the worse side: the trained data codes sample about 50 ps early at the slow
corners, and that leaves 29 to 31 ps beyond half the timing sum. The eye figures are those of
the lane runs at 2-word latency, whose dither was 25 ps smaller.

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
error, the input times 1 - H, uses up the margin on the worse side. Far above the loop it is
twice that margin, 0.18 UI pp at ss_hot and 0.17 UI pp at ss_cold. Near the peaking it drops to
0.046 and 0.043 UI pp at 4.8 MHz. Below about 3 MHz the proportional path's slew, one step a
word, limits it first: at 1 UI pp it follows up to 777 kHz. That line leaves out the integral
path, which can follow larger amplitudes below its zero near 190 kHz. No row of the specification names a jitter tolerance or a transfer
bandwidth, so these figures are printed and judge nothing.

Beside the model
----------------

The model's soak runs at its own assumptions, and the budget's sums can be set beside them.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot
     - ss_cold
     - tt
   * - Model noise, front end plus 1 mV slicer
     - 3.02 mV
     - 3.02 mV
     - 2.18 mV
   * - Budget noise at the trained codes
     - 2.80 mV
     - 2.23 mV
     - 2.37 mV
   * - Model jitter and budget jitter (both assumed)
     - 2.65 ps
     - 2.65 ps
     - 2.65 ps
   * - Soak, PRBS31 with the sweep
     - 0 errors in 10,150,176 bits
     - 0 errors in 10,150,144 bits
     - 0 errors in 10,150,176 bits
   * - Margin left at the far end of the soak, early / late
     - 187.5 / 162.5 ps
     - 187.5 / 162.5 ps
     - 187.5 / 175 ps

The model's front-end noise is the .noise of the front end at the reset codes (8/0), the largest
along the sweep. At the slow corners it lies above the budget's figure at the trained codes, so
the soak is the harsher of the two, but at tt it lies below. The soak's error count is an estimate
from the model with that noise and jitter. With no error in about 1.015e7 bits the error ratio is
below 3e-7 at 95% confidence, and the soak says nothing about 1e-12. Its margins are the training
bisection's, where one error in 1,024 bits counts, so they are taken near 1e-3 and include the
dither, and they can't be compared with the budget's margins at 1e-12 directly.

What was not measured
---------------------

These terms have no figure of their own and the budget assumes them. Each figures file says the
same in its comments. Two more are taken from the block documents without a new run: the DCOC
amplifier's offsets and the interpolator's half-period error. Their runs predate later changes to
those blocks (the DCOC capacitor scaled with RF, the interpolator decode moved into the logic),
and the figures files name the revision at which each was written down.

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
