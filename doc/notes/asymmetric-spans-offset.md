# The operating offset in asymmetric_spans sits late of the eye's middle

## What was found

The logic bench at seed 2 (`build/model/piro_sim +params=tests/cases/model_typical.params
+mode=cases +seed=2`, logic and training code of 17b1ece, lane model with the hand-written typical
set) failed `asymmetric_spans` alone. Training chose CTLE 12 / VGA 0 at margins of 14 steps early
and 5 late with the probe offset and wrote an operating offset of 12, and the margins measured from
it afterwards in TRACK were 12 early and 7 late, where the case allows a difference of 3. Run on its
own (`+mode=case:asymmetric_spans +seed=S`), the case failed at 4 of seeds 1 to 30 (17, 24, 25 and
27), every time with the late margin short. Over the 30 runs the early margin minus the late one
averaged +1.3 steps, with a standard deviation of 2.1 steps.

## Cause

The miss comes from a bias of about a step and the scatter of a single pair of margins.

In this case the data slicers sample 4 steps late, so the eye's middle moves to an offset of about
10. A local build of the logic and training code of 17b1ece with an extra bench case (not
committed) measured CTLE 13 / VGA 0 at seeds 2, 3 and 5, twelve bisections a side in each
setting, from an offset of 11:

| Setting | Early edge (offset) | Late edge (offset) | Middle |
|---|---|---|---|
| TRAIN, probe offset on | 1.9 | 19.8 | 10.8 |
| TRAIN, probe offset 0 | -0.1 | 20.8 | 10.4 |
| TRACK | -0.2 | 20.4 | 10.1 |

At ±20 mV the skewed eye narrows by 2 steps on its early side and by 1 on its late side, so the
span that training scores is centred about half a step later than the span on the centre line
that the case measures afterwards. Training's own measurement adds to this. It starts from the
centre of 16, and the early edge at offset 1 or 2 lies at the bisection's reach of 15 steps, so an
early margin can't come out longer even when the probe at 15 steps lands early by a step. The middle is then rounded towards 16,
which is late here. The case's check itself reads each margin from one four-step bisection, whose
last probes fall in the three steps over which a probe of 1,024 bits passes or fails by chance, at
a phase that scatters by about a step (see the note on a probe's phase scatter). A difference of
two such readings scatters by about 2 steps, and a bias of one step leaves the 3-step bar about one
standard deviation away.

## What was tried, and what is left

Training measured the winner again from the middle of its first span and wrote the middle of that
second span (7228734), which takes the early margin off the reach and out of the choice of the
code. On its own the case then failed at 3 of the same 30 seeds (7, 9 and 29, two with the early
margin short), with a mean of +1.2 and a standard deviation of 1.9 steps. It moved three data
offsets of the committed parameter sets (`fit_ss_cold.params` from 15 to 16, `model_cold.params`
and `model_typical.params` from 15 to 14, `+mode=train +seed=1`) and added 15 us to every
training, so it was taken out again (2f9a2c5). The miss stays listed. A remedy has to remove the
half step between the eye at the probe offset and on the centre line, or the check has to read its
margins from more than one bisection a side, since a single pair can't resolve a 3-step bar.
