# The CTLE limited at 100 uA, and the bandwidth at ss_cold

## What was found

With the TIA sized for noise, 100 uA peak to peak swings the TIA output by 0.76 V at tt and up
to 0.89 V at ss_hot, on the signal half alone, and that went straight into the CTLE's main
inverter and its copy inverter. The new bench `equalizer_linearity` holds the DCOC gate at its
balance, sweeps the photocurrent through the whole front end at DC and compares, stage by stage,
the gain over the swing with the small-signal gain at the average. On the circuits of e610711 the
CTLE's gain at 100 uA peak to peak was 1.9 dB above its small-signal gain at code 15 at tt,
4.7 dB at ss_hot and 7.6 dB at ss_cold, and its 1 dB compression input was 645 mV, 511 mV and
275 mV against inputs of 757 mV, 889 mV and 845 mV. The first VGA stage, which sees the CTLE's
output on one half only, compressed by 1.7 to 3.5 dB as well.

This is why the model's margin scan scored the boost codes lower at ss_cold and training settled
on CTLE 8, where the bandwidth row missed (1.42 GHz, see the note on the bandwidth at the trained
codes at ss_cold). This is the row's second recorded attempt.

## Cause

At each end of the swing one device of each inverter nearly turns off. The main path and the
low-pass path then compress differently, and because the CTLE's low-frequency gain is the small
difference of the two (about 0.2 at code 15), the difference of their compression appears about
five times larger at the output. The high codes, with the largest subtraction, expanded most.

## Fix

The CTLE now starts with a divider of res_high_po (about 3 kohm in series, 1.9 kohm to a
self-biased inverter of 4 units at the trip point) with 65 fF of MIM across the series resistor,
so both inverters see 0.45 to 0.46 of the TIA's swing and the TIA sees no DC load. The dummy
half is the same subcircuit. The VGA's load steps went from 0.9 unit to 0.7 unit, which raises
code 0 by about 1.1 dB a stage and leaves code 7 where it was, to win back part of the divider's
6.8 dB. Source degeneration was not used, because the drop across it comes out of an overdrive
that is already short at ss_cold. A split of the signal across both halves ahead of the CTLE
needs a path between the halves, and the model's fit of the CTLE drives the two halves from
separate sources, so it would not see it.

## Results

Linearity, `signoff sim signoff/piro.toml equalizer_linearity --corner C`, schematic except the
extracted TIA, 70 uA average (200 uA gives the same figures within 0.1 dB). "Before" is the bench
of 852eee7 on the circuits of e610711, "after" on those of 1645473. Each entry is the gain change
at 100 uA peak to peak against the small-signal gain, then the 1 dB compression input as a
peak-to-peak swing at that stage's input.

| Corner | CTLE input | CTLE code 0 | CTLE code 15 | VGA 1 at CTLE 0 | VGA 2 at CTLE 0 / VGA 7 |
|---|---|---|---|---|---|
| tt before | 757 mV | -0.34 dB, 906 mV | +1.89 dB, 645 mV | -1.70 dB, 539 mV | -3.37 dB, 773 mV |
| tt after | 752 mV | +0.08 dB, over 1.78 V | -0.30 dB, 1.45 V | -0.22 dB, 564 mV | -0.90 dB, 789 mV |
| ss_hot before | 889 mV | -1.54 dB, 790 mV | +4.70 dB, 511 mV | -2.07 dB, 443 mV | -4.27 dB, 620 mV |
| ss_hot after | 883 mV | +0.26 dB, over 1.69 V | +0.09 dB, 1.19 V | -0.89 dB, 460 mV | -2.37 dB, 664 mV |
| ss_cold before | 845 mV | -0.99 dB, 847 mV | +7.64 dB, 275 mV | -1.67 dB, 291 mV | -5.45 dB, 506 mV |
| ss_cold after | 839 mV | +1.00 dB, 617 mV | +2.22 dB, 634 mV | -1.58 dB, 290 mV | -2.73 dB, 602 mV |

The bench also prints each side's gain from the average to its end. That shows the even-order
part, which the peak-to-peak figure cancels: after the fix the CTLE's sides still differ by
about +-2 dB at ss_hot and code 0, and by up to +5.8 dB at ss_cold and code 15.

Trained codes and rows, `signoff sim signoff/piro.toml afe --corner C` and `noise --corner
ss_hot`, extracted TIA, other blocks schematic. The "before" figures are those of a3ba7e8.

| Figure | Before | After (1645473) |
|---|---|---|
| ss_cold codes (CTLE / VGA) | 8 / 0 | 14 / 0 |
| ss_cold transimpedance | 79.7 dBohm | 67.6 dBohm |
| ss_cold bandwidth | 1.42 GHz (missed) | 2.63 GHz |
| ss_hot codes | 13 / 0 | 15 / 0 |
| ss_hot transimpedance | 74.4 dBohm | 67.0 dBohm |
| ss_hot bandwidth | 1.88 GHz | 2.19 GHz |
| Input noise at ss_hot, 105 C | 0.503 uA | 1.089 uA (CTLE 70.8%, VGA 12.2%) |

The bandwidth row is met at both slow corners, and the transimpedance keeps 4.0 dB of margin at
ss_hot. The noise more than doubled. The divider's resistors themselves add little, since the
MIM across them limits their noise bandwidth. Most of it is the CTLE's own devices, whose noise
the divider no longer shrinks against the signal, while the subtraction that cuts the signal at
low frequency adds the noise of both paths.

POLYNOMIAL

## What is left

- At ss_cold the CTLE still expands by 2.2 dB at code 15 and the first VGA stage compresses by
  1.6 dB at CTLE code 0. More division would fix ss_cold, but about 0.30 of the swing, which
  ss_cold needs, would take the noise at ss_hot to about 1.5 uA by the same scaling.
- At CTLE code 0 and VGA code 7 the second VGA stage compresses at every corner but ff_hot. The
  CTLE's low-frequency gain spans 14 dB over its codes, so no single divider keeps the top-gain
  pair linear while code 15 keeps 63 dBohm at VGA code 0.
- The even-order distortion remains. A split across both halves would cancel it, for example by
  feeding the dummy TIA's input from the signal output through a resistor, which is a change to
  the drawn TIA.
- The eye at the five corners is not measured, since the lane was not run.
