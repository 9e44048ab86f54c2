# Second VGA stage past 1 dB at the slow and sf crossed corners

## What was found

At CTLE code 0 and VGA code 7 the second VGA stage compresses by more than 1 dB at 100 uA peak
to peak at four of the eight crossed corners. The architecture's Linearity row asks for the CTLE
and the first two VGA stages to stay under 1 dB of compression at every corner and code, so
these are failures. Every other stage and code pair that the bench runs stays within 1 dB at
every crossing. The CTLE's largest change is -0.77 dB (sf_cold, code 15) and the first VGA
stage's is -0.78 dB (ss_cold_hv).

| Corner | VGA 2 input | Gain change at 100 uA | 1 dB compression input |
|---|---|---|---|
| ss_cold_hv | 944 mV | -1.71 dB | 811 mV |
| ss_hot_lowrc | 750 mV | -1.48 dB | 668 mV |
| sf_hot | 768 mV | -1.20 dB | 730 mV |
| sf_cold | 778 mV | -1.07 dB | 766 mV |
| tt, for comparison | 770 mV | -0.90 dB | 789 mV |

The crossed rows come from `make crossed-linearity CROSSED_JOBS=2`, which runs `make
equalizer-linearity CORNER=C` (`signoff sim review/equaliser_crossed.toml equalizer_linearity
--corner C`), and the tt row from `make equalizer-linearity CORNER=tt`. All were run on the
circuits of d5aa473 with the extracted TIA and the other blocks' schematics, at 70 uA average.
The locked slow corners fail the same way, by 2.73 dB at ss_cold and 2.37 dB at ss_hot (see the
note on the equaliser's linear range), so the crossings add sf_hot and sf_cold to a known
failure. They show no new kind of failure.

## Cause

CTLE code 0 with VGA code 7 puts the most gain ahead of the second stage. At ss_cold_hv the CTLE
gives -5.8 dB at 100 MHz at code 0 against -21.8 dB at code 15 (`ctle_ac`), and the first stage
gives 7.7 dB at code 7 against 2.8 dB at code 0 (`vga_ac`). Most of that swing stays on the
signal half, because the first pair's CMFB moves the reference half by only 0.22 V against 0.73
V on the signal half at ss_cold_hv. The second stage's signal-half output then runs from 0.18 V
to 1.34 V about its idle point of 0.88 V, and it compresses at the bottom, 0.70 V below idle
against 0.46 V above it, where its nfet is deep in triode. The sf corners pull the trip point
down to 0.78 V to 0.80 V, which leaves less room below, and ss_hot_lowrc has the least overdrive
(its 1 dB point is 668 mV). At tt the same output swings from 0.27 V to 1.26 V and passes with
only 0.1 dB to spare. These node voltages are read from the DC sweeps that the same runs write
(`lin-a1-c0-v7.dat` in each run folder), over 50 uA either side of the average.

The middle VGA codes at CTLE code 0, from `make crossed-linearity-codes CROSSED_JOBS=2` (the
same deck with VGA codes 3 to 6 at the corner's own average, on the same circuits), show where
the second stage crosses 1 dB. The code 7 column repeats the table above.

| Corner | VGA code 4 | VGA code 5 | VGA code 6 | VGA code 7 |
|---|---|---|---|---|
| ss_cold_hv | -0.12 dB | -0.41 dB | -1.02 dB | -1.71 dB |
| ss_hot_lowrc | -0.22 dB | -0.47 dB | -0.93 dB | -1.48 dB |
| sf_hot | -0.10 dB | -0.31 dB | -0.68 dB | -1.20 dB |
| sf_cold | +0.18 dB | -0.03 dB | -0.46 dB | -1.07 dB |

## Proposed fix

Keep the gain of the top two VGA codes out of the first two stages. Stages 1 and 2 would stop at
code 5's load and only the third stage, which the Linearity row lets limit, would take codes 6
and 7. That costs 1.7 dB a stage at code 7 (7.7 dB against 6.0 dB at ss_cold_hv), so the VGA's
range shrinks by about 3.4 dB at the top. Training picks VGA code 0 or 1 at every locked corner
at 100 uA, so the top codes matter only at smaller swings. The locked slow corners compress more
than these crossings, so the cap must be checked at ss_cold and ss_hot first, and it may have to
sit at code 4 there. The check is `make crossed-linearity` and `make equalizer-linearity
CORNER=C` at the locked corners on the new code map. Neither the VGA's code wiring nor the
equaliser was changed with these runs.
