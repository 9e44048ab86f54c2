# Bandwidth at the trained codes after the model learnt the CTLE's compression

## What was found

Once the model carried the CTLE's input compression (the third attempt at the model's eye, see
the note on the model's eye at the trained codes), training moved to low CTLE codes and high VGA
codes at the slow corners: CTLE 10 / VGA 5 at ss_hot and 6 / 6 at ss_cold. The front end's
bandwidth at those codes was 1.06 GHz and 0.94 GHz against the row's 1.6 GHz
(`signoff sim signoff/piro.toml afe --corner C` at f90f007, extracted TIA).

## Cause

The margin scan can't rank the codes. At 100 uA peak to peak every code leaves an open eye, and
the scores of all codes lay between 7 and 11 bisection steps at ss_hot. An exact tie
went to the larger CTLE code, but with the new model a code won by a single step, which is the
scan's own resolution, and the VGA search then added gain for one more step.

## Fix, and what is left

Scores within one step of the best now count as equal, and among them the larger CTLE code wins,
then the smaller VGA code. ss_hot trains to 13 / 0 again, with 74.4 dBohm and 1.88 GHz. At
ss_cold the model's scores fall by three to four steps above CTLE 8 (11 at code 6, 10 at 8,
7 at 12 and 14), so training settles on 8 / 0, where the bandwidth is 1.42 GHz
(`signoff sim signoff/piro.toml afe --corner ss_cold` at a3ba7e8). The row stays unmet there.
This is the first recorded attempt.

The likely cause at ss_cold is the CTLE itself, though it was not isolated by a run. Its zero sits at 0.92 to 0.53 of the TIA pole over the
codes at ss_cold and meets the 20% target only at codes 0 to 3 (review_r10_ctle_zero), and the
boost codes that would restore the bandwidth probably also add the compression that the model now
sees. The
next attempt is in the circuit: a CTLE zero that tracks the TIA pole over temperature, or a
larger linear range at the CTLE's input, so that the codes with enough bandwidth also score best.
