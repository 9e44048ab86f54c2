# The CDR runs away over a training's probes

## What was found

With the probe offset in the logic and the new scoring, `make logic-bench` at seed 1 failed three
cases: `probe_span` (early margin 14 by bisection against 7 by the scan), `asymmetric_spans`
(no margin at all from the operating offset after training) and `dither` (edge code span 1,961
steps against 5). Every other case passed. At seed 2 only `dither` failed, at 6 steps against 5
without a runaway. All figures in this note
come from the lane model with the hand-written typical set (`tests/cases/model_typical.params`),
+100 ppm, on the logic and training code of dcb4f63.

To see what the loop did, we ran the first eight cases in one simulator run,
`build/model/piro_sim +params=tests/cases/model_typical.params +mode=case:bring_up,offset_beyond_trim,no_span,edge_retrim,probe_tracking,probe_span,select_walk,asymmetric_spans +seed=S`,
in a local build that printed the model's unwrapped edge code and the loop's integral at the start
and end of every probe, and that could set PROBE_OFFSET before training. A probe normally moves
the edge code by 13 to 18 steps from its start to its end (about 10 steps of drift at +100 ppm,
the rest the walk and relock).

| Probe offset | Seed | Largest edge code move in one probe | Cases failed |
|---|---|---|---|
| 10 steps | 1 | 2,475 steps (`asymmetric_spans`) | `probe_span` |
| 10 steps | 2, 3, 4 | 16 to 18 steps | none |
| 0 | 1, 3, 4 | 13 to 18 steps | `probe_span` at seed 1 (late margin 9 against 12) |
| 0 | 5 | 2,097 steps (`probe_span`) | `probe_tracking` (6.0 steps, 1 error) |

The runaway therefore happens without the probe offset as well. The logic and training code of
e610711, built the same way, showed no runaway in the same eight cases at seeds 1, 5, 6 and 7
(its `no_span` failed at seed 6). Two runaways in eight runs against none in four can't tell
whether the new scoring makes it more likely. Nothing in it acts before a training's first code,
where the runaway at seed 1 began.

## Cause

In the training of `probe_span` at seed 1 the integral stood at -320 (units of 2^-12 steps a
word, about -410 at +100 ppm) when the first code was written, and it rose by 64 to 512 after
each of that code's nine probes, to +960 at the end. The edge code's drift per probe fell from
10 steps to nothing and then turned the other way, and every later code drifted faster.

During a probe the phase turns by the integral's running mean over about 256 words, and the
probe starts from the phase's mean over about 8 words. After the probe the votes come back for
0.2 us, about 15 words, and while the phase error left by the probe is more than a step, every
vote goes the same way and moves the integral by 2^-6 steps a word (64 units). One relock can
move it by 960 units, more than twice its value at +100 ppm. The running mean follows about three
probes later, so the next probes turn the phase at a rate that lags the integral, the error they
leave grows, and the loop winds up. The typical set's eye is open over 30 of the 32 steps of a
bit, so the probes keep passing while the phase turns away underneath them.

## Fix, and what is left

Not fixed yet. The loop filter is the place for it: hold the integral for the first words after a
probe so that only the proportional path relocks, or restart the running mean from the integral
when a probe ends. Training could also relock for longer after each probe, at up to 14.4 us of
training time for every 0.1 us added to each of its up to 144 probes. `probe_span` passed even when the
edge code turned 2,097 steps during one of its probes, so it now also checks the edge code's
drift over each probe against the locked line, within 2 steps.

## Fix in the loop filter

The loop filter now holds the integral and its running mean for 32 words (0.4 us) after every
probe, so that only the proportional path relocks the phase the probe left behind. The logic
bench (`build/model/piro_sim +params=tests/cases/model_typical.params +mode=cases +seed=S`) on the
logic timed at word rate with the probe offset gave these failures before and after the hold:

| Seed | Without the hold | With the hold |
|---|---|---|
| 1 | 0 | 0 |
| 2 | 4 (`probe_tracking` 5.1 steps, `probe_span`, `asymmetric_spans`, `dither` 10 steps) | 1 (`asymmetric_spans`, margins 12/7 about the operating offset) |
| 3 | not run | 0 |
| 4 | not run | 1 (`probe_span`, late margin 11 by bisection against 8 by the scan) |
| 5 | 0 | 0 |
| 6 | 0 | 0 |

No runaway was seen with the hold. The miss at seed 2 comes from a bias of about a step in the
operating offset and the scatter of the case's single pair of margins (see the note on the
operating offset in `asymmetric_spans`), and the one at seed 4 from two single readings of a noisy
edge (see the note on a probe's phase scatter). Both stay listed in the open items. The sign-off
row runs seed 1.

## Seeds 1 to 8 with the drift check

`probe_span` now checks the drift over each probe. The same command gave these failures at
17b1ece, at 6b8fb52 (with a second measurement of the winner in training, since taken out) and at
2f9a2c5:

| Seed | 17b1ece | 6b8fb52 | 2f9a2c5 |
|---|---|---|---|
| 1 | 0 | 0 | 0 |
| 2 | 1 (`asymmetric_spans`, margins 12/7) | 0 | 1 (the same) |
| 3 | 0 | 0 | 0 |
| 4 | 1 (`probe_span`, late margin 11 against 8) | 0 | 1 (`probe_span`, the same margins, drift 2.4 steps) |
| 5 | 0 | 0 | 0 |
| 6 | 0 | 0 | 0 |
| 7 | 0 | 3 (`probe_span` 12/15 against 5/9 and drift 2.9 steps, `asymmetric_spans` span 15/15, `dither` 12 steps against 7) | 0 |
| 8 | 0 | 0 | 0 |

At 6b8fb52 every training was 15 us longer, so every case after the first bring-up drew other
noise. At seed 7 the integral was then far from its value at +100 ppm through whole codes of a
training, because the hold after each probe outlasts training's relock (see the note on the hold
freezing the integral). At 2f9a2c5 the drift over a probe was 1.0 to 1.5 steps at every seed but
4, where one probe of the scan drifted 2.4 steps (see the note on a probe's phase scatter). The
trained codes of `+mode=train +seed=1` on the six committed parameter sets are the same at
2f9a2c5 as at 17b1ece.
