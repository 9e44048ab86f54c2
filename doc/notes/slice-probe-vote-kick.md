# A slice probe outside the eye kicked the next probe's phase

## What was found

With the vertical scans in training, the logic bench (`build/model/piro_sim
+params=tests/cases/model_typical.params +mode=cases +seed=S`, logic and training code of 6c22903)
failed `dither` at seeds 5, 6 and 8 with an edge code span of 11 to 13 steps against 7, and every
case run alone at those seeds passed. A local build with the training trace and the span printed
(not committed) showed at seed 5 a slice level of +8 after training. The vertical scan of CTLE 7
at operating offset 16 had given 30 / -29 before the VGA floor and 28 / -11 at the same codes just
after it: the downward half of the second scan failed at -16 and -12, well inside the eye. The
span stayed at 10 to 12 steps for 120 us, and writing SLICE back to 0 left it at 10.

## Cause

Each slice probe restored SLICE and cleared the probe bit in the next two bus writes, so both could
reach the logic in the same snapshot of the control crossing. The loop's votes come from decisions
taken about three words earlier, so the votes of the last words decided at the probe's level
entered the loop just after the bit fell. At a level outside the eye those decisions are wrong, and
the proportional path turned the phase on them. The next probe started 0.2 us later from the
running mean of that disturbed phase, so a scan whose upward half ended on failing probes measured
its downward half off the eye's centre. The horizontal probes never met this, because they walk
back to the operating offset with the bit still set.

## Fix

After restoring SLICE, training waits 0.1 us with the probe bit still set before it clears it
(0ee9715). Training on the fitted sets takes 3 to 5 us longer. At seeds 1 to 8 `dither` now passes, and the second
vertical scan of every corner's training on the fitted sets lies within one step of the first.
