# A probe's phase scatters by about a step

## What was found

The logic bench at seed 4 (`build/model/piro_sim +params=tests/cases/model_typical.params
+mode=cases +seed=4`, logic and training code of 17b1ece) failed `probe_span` alone: the late
margin came out 11 steps by the training's bisection and 8 by the scan that relocks for 2 us before
every point, against the case's 2 steps. The early margins were 11 and 10.

## Cause

A local build of 17b1ece printed the model's unwrapped edge code at every register transfer of the
probes and every 0.05 us over the 5 us before them. Against the straight line through the locked
samples (-8.00 steps a us at +100 ppm), the edge code sat 0.3 to 2.7 steps above the line while
the checker counted, 1.1 steps on average. It held within 1 step during each probe, so nothing was
dragged. The probe starts from the phase's running mean over about 8 words, which lags the turning
phase by about 0.7 steps at +100 ppm and keeps part of the loop's limit cycle of up to 7 steps, so
each probe runs at a phase that scatters by about a step.

On the late side the scan's probe 9 steps out failed with the edge code 1.7 steps above the line,
and the bisection's probes 10 and 11 steps out passed at 0.5 and 0.6 steps above it. The scatter
accounts for about one step of the three. The rest is the probe itself: at 20 ps rms of jitter a
probe of 1,024 bits passes or fails by chance over about three steps at each edge of the span, and
each method reports the last clean step it saw.

## Fix, and what is left

Not fixed. The bisection and the scan both run on the same probe, so the case can only agree as
well as two single readings of a noisy edge do. Starting the probe from a longer mean of the
phase, with its lag taken out by the integral's running mean, would cut the scatter, but it
changes the logic and every trained code. With the second measurement of the winner in training
(6b8fb52), seed 4 passed (late margins 11 and 10), but only because every training was 15 us
longer and the case drew other noise. `probe_span` now also checks the edge code's drift over
each probe against the locked line (at most 2 steps), which the 2,097-step runaway in the note on
the CDR running away over a training's probes would have failed.

At seed 4 that check fails as well. In the scan's probe 5 steps late the edge code fell steadily
from the locked line, by 2.4 steps over 1.2 us, so the integral's running mean that turns the
phase during a probe was about 25% off the data's rate (about -520 against the -410 of +100 ppm,
in units of 2^-12 steps a word). The other probes of the case drifted 1.4 steps at most. The
figure comes from a local build of 2f9a2c5 that printed every sample of the check. The mean is
held after every probe and follows the integral's excursions between them (see the note on the
hold freezing the integral), so this is the same weakness, seen for once outside training.
