# Bandwidth at the trained codes misses at ss_hot

## What was found

At ss_hot the training picks CTLE code 1 and VGA code 0 on the model, and the front end at
those codes has 80.7 dBohm and a bandwidth of 1.20 GHz, under the specification's 1.6 GHz.
At ss_cold it picks CTLE code 12 and reaches 2.64 GHz. Both figures come from
`signoff sim CONFIG afe --corner ss_hot` and `--corner ss_cold` (schematic), with CONFIG
including signoff/piro.toml and signoff/parts/afe.toml.

## Cause

Training scores a code by its phase margin on the model, the smaller of the early and late
margins from a four-step bisection with 1,024 bits a probe, and keeps the earlier code on a
tie. At 100 uA peak to peak and 80 dBohm the eye is wide open at every CTLE code (the model's
eye at the trained codes is 874 mV), so the scores barely differ. The training trace at ss_hot
(`build/model/piro_sim +mode=train +seed=1 +trace=FILE` on the bench's own parameter file)
scores CTLE codes 0, 2, 4 and 6 at 12 steps, codes 8 and 12 at 10 and codes 10 and 14 at 11.
Code 1 then wins with 12 steps and the widest span. The margin scan does not see the bandwidth
at this swing.

The same afe deck at ss_hot, rerun with only the CTLE code changed, gives:

| CTLE code | 1 | 4 | 8 | 10 | 12 | 15 |
|---|---|---|---|---|---|---|
| Transimpedance (dBohm) | 80.7 | 78.9 | 76.0 | 74.3 | 71.8 | 67.4 |
| Bandwidth (GHz) | 1.20 | 1.33 | 1.59 | 1.76 | 2.05 | 2.61 |

So the circuit meets both slow-corner rows at ss_hot from about CTLE code 9 up, and the miss
comes from the code that training chooses.

## Fix

No circuit was changed for this row. The fix belongs to the training, for example a tie that
goes to the larger boost, probes taken at a smaller swing where the codes differ, or a lowest
CTLE code per corner from the model's fitted sections. Any of these needs the logic bench and
the train-time row rerun.

## What was done

Two changes followed. The TIA was sized for noise, so the front end now loses 12 dB at
1.25 GHz ahead of the CTLE (see the note on the TIA sized for noise), and the extracted TIA is
what every bench simulates. That alone was not enough: the model still trained ss_hot to CTLE
code 8, and the afe bench gave 80.0 dBohm and 1.08 GHz there. Training now breaks a tie in
score towards the larger CTLE code (then the wider span, then the earlier code), since the
scan's one-step resolution can't tell the codes apart while the eye is open at all of them.
With both, `signoff sim signoff/piro.toml afe --corner C` (extracted TIA, other blocks
schematic) trains ss_hot to CTLE 13 and ss_cold to CTLE 15, and gives 74.4 dBohm and 1.85 GHz
at ss_hot and 69.1 dBohm and 3.20 GHz at ss_cold, so both rows are met.
