# The hold after a probe freezes the integral through a code's probes

## What was found

With a second measurement of the winner in training (7228734, taken out again in 2f9a2c5, see the
note on the operating offset in `asymmetric_spans`), the logic bench at seed 7
(`build/model/piro_sim +params=tests/cases/model_typical.params +mode=cases +seed=7`, at 6b8fb52)
failed three cases that pass at 17b1ece: `probe_span` (early margin 12 by bisection against 5 by
the scan, late 15 against 9, and the edge code drifted 2.9 steps in a probe), `asymmetric_spans`
(the winner's span 15/15 was not off centre, then margins 15/0 from the operating offset) and
`dither` (edge code span 12 steps against 7). That training was 15 us longer, so each case drew
other noise, and the longer training itself isn't what failed.

## Cause

A local build of the same sources printed the loop's integral every 0.1 us after each code write
and at every probe of the bring-up in `probe_span`. At +100 ppm the integral should sit near -410
(units of 2^-12 steps a word). When the first code was written it stood between 0 and -320. From
CTLE 13 to CTLE 15 it fell from -448 to -1,216 within 0.6 us, since the new code moved the data
path's delay and the loop saw a phase step of about 12 steps. It stayed at -1,216 through all nine
probes of CTLE 15 and was still -1,216 to -1,408 at the next code. The margins of that training
were scattered: late margins of 2 to 15 steps, 0/7 at CTLE 15 / VGA 0 and 15/15 at CTLE 14 /
VGA 0, where seed 4 gives about 14/11 at every code.

The integral can't recover within a code because the loop filter holds it and its running mean
for 32 words (0.41 us) after every probe, while training starts the next probe 0.2 us after the
last one, about 25 words once the crossing is counted. Every probe of a code therefore starts
inside the hold of the one before, and the integral and its mean only move during the 1 us that
training waits after writing a code, less the hold of the code's last probe before it. Whatever
error the integral has when a code's probes begin, from the relock after bring-up or from the
phase step of the code change, is kept for the whole code, and the running mean takes up part of
it, so every probe turns the phase at the wrong rate.

## Fix, and what is left

Not fixed. The loop filter could hold the integral after a change of the CTLE or VGA code as it
does after a probe, so that only the proportional path follows the step of the data path's delay,
and training could leave the loop free between probes for longer than the hold (0.2 us more a
probe costs up to 29 us of training). Either can move the trained codes. A hold of 16 words
instead of 32, tried once at seed 7 in a local build of 6b8fb52, moved the misses to
`probe_tracking` (2.1 steps) and `asymmetric_spans` (margins 8/12) rather than removing them, so the length of the
hold alone is not the answer. The new drift check in `probe_span` sees the effect (2.9 steps
against its bound of 2). The weakness has been in the logic since the hold was added, and a seed
whose draws put the integral off at a code change shows it.
