# CTLE zero off the TIA pole at three corners, and the top code's DC gain near zero

## What failed

Two findings of the design review pointed at the same part of the CTLE. R10 asks for the CTLE
zero within 20% of the TIA input pole. At 2c6ca5b review_r10_ctle_zero gave 0.88 to 1.20 at tt,
0.71 to 1.10 at ss_hot, 0.50 to 0.88 at ss_cold, 1.26 to 1.61 at ff_cold and 1.41 to 1.96 at
ff_hot over the 16 codes, so ss_cold had two codes on the pole and the fast corners none. W3 of
the fourth reading asks the code map to keep the top code's DC gain clear of zero. The CTLE's DC
gain at code 15 was -22.7 dB (0.073) at ss_cold, and in `make frontend-mismatch` at 6212427 three
of 20 samples there left the DCOC's range and seven fell below 63 dBohm (the note on the DCOC's
range under mismatch).

## Cause

The CTLE subtracts a low-pass copy of its input, and its zero sits at the low-pass pole divided
by the boost B. The old design switched MIM steps (60 fF to 645 fF) on the low-pass node so
that the zero stayed put over the codes, and its time constant was the copy inverter's source
resistance and 160 ohm against that MIM. Every part of it moves the same way over the process
corners: the copy inverter, the resistor and the MIM are all slower or larger at ss and faster
or smaller at ff, and B rises at ss because the copy stage's gain is closer to one there. The
TIA pole, on the other hand, hardly moves with the process (297 MHz at ss_cold, 287 MHz at
ff_cold). A zero that is flat over the codes can therefore sit on the pole at one corner only.
The copy stage's gain is 0.900 at ss_cold and 0.805 at ff_hot (the note on the equaliser's
linear range), and near cancellation that alone moves B at code 15 by about 1.7 times.

At code 15 the gm branch cancelled most of the main path at DC (the DC gain sat 16.4 dB below
code 0's at ss_cold), so a few percent of mismatch in that ratio moved the DC gain by a factor
of two (W3), and every offset of the chain reaches the TIA output divided by that small gain.

## Fix tried (f3444d3), then taken out

We now let the zero sweep across the pole. The switched MIM steps and their switches are gone,
and the low-pass time constant is a 2.3 kohm res_high_po (XRLP) against the gates of the tuned
gm branch, so the zero falls as the boost rises, by about 3.4 times from code 0 to code 15. At
every corner some codes then sit on the pole, and training picks among them. The code step of
the gm branch went from 0.51 to 0.42 unit (the narrowest low-Vt device), which brings the top
code's DC gain at ss_cold to -16.5 dB, 2.1 times the old gain. The smaller boost cost bandwidth
at the trained codes, so the load's gate resistor (XRG) went from about 2.4 kohm to 3.7 kohm,
which peaks the active inductor from about 2 GHz.

## Attempts

Every attempt below was simulated on the review_r10_ctle_zero and frontend_codes decks that
`signoff sim signoff/piro.toml BENCH --corner C` wrote at 2c6ca5b (extracted TIA, other blocks
schematic), with the `ctle` subcircuit replaced by the candidate and the deck run by ngspice
under the same start-up file. The zero is given as its ratio to the fitted TIA pole from code 0
to code 15. The DC gain is the CTLE's at code 15 at ss_cold, divider included, and the
bandwidth is the front end's at CTLE 15 / VGA 0 at ss_hot (frontend_codes).

| Attempt | Change against 2c6ca5b | tt | ss_hot | ss_cold | ff_cold | ff_hot | DC gain | Bandwidth |
|---|---|---|---|---|---|---|---|---|
| 2c6ca5b | | 1.20 to 0.95 | 1.10 to 0.75 | 0.88 to 0.50 | 1.49 to 1.61 | 1.67 to 1.96 | -22.7 dB | 2.56 GHz |
| A | 1.3 kohm resistor, MIM steps at 0.3 of their area | 1.06 to 0.33 | 1.03 to 0.30 | 0.82 to 0.20 | 1.17 to 0.49 | 1.37 to 0.63 | -22.6 dB | not run |
| B1 | gm base 6.0 and step 0.42 unit, 300 ohm, MIM at 0.55 of their area | 1.42 to 1.48 | 1.26 to 1.22 | 1.02 to 0.98 | 1.81 to 2.22 | 2.03 to 2.55 | -15.2 dB | 1.59 GHz |
| B2 | step 0.45, 600 ohm, MIM 8 to 50 fF | 2.54 to 1.05 | 2.03 to 0.88 | 1.71 to 0.69 | 3.71 to 1.54 | 4.20 to 1.82 | -16.6 dB | 1.90 GHz |
| B3 | 870 ohm | 2.11 to 0.83 | 1.74 to 0.71 | 1.45 to 0.55 | 2.96 to 1.18 | 3.34 to 1.41 | -16.6 dB | 1.90 GHz |
| B4 | gm base 6.4 and step 0.423, 920 ohm | 1.94 to 0.79 | 1.60 to 0.68 | 1.33 to 0.53 | 2.69 to 1.12 | 3.03 to 1.34 | -16.6 dB | 1.89 GHz |
| B5 | 1.26 kohm, MIM 8 to 33 fF | 1.88 to 0.67 | 1.57 to 0.59 | 1.31 to 0.46 | 2.56 to 0.93 | 2.89 to 1.13 | -16.6 dB | 1.83 GHz |
| B6 | 1.6 kohm, MIM 8 to 26 fF | 1.71 to 0.58 | 1.46 to 0.52 | 1.21 to 0.40 | 2.28 to 0.79 | 2.57 to 0.96 | -16.6 dB | 1.75 GHz |
| B7 | 1.8 kohm, MIM 8 to 21 fF | 1.65 to 0.54 | 1.42 to 0.49 | 1.17 to 0.38 | 2.17 to 0.73 | 2.45 to 0.88 | -16.6 dB | 1.70 GHz |
| B8 | 1.65 kohm, MIM 8 to 23 fF | 1.70 to 0.57 | 1.45 to 0.51 | 1.21 to 0.39 | 2.26 to 0.77 | 2.55 to 0.94 | -16.6 dB | 1.74 GHz |
| C1 | B8 with step 0.42 and switches sized to the small steps | 1.70 to 0.71 | 1.45 to 0.63 | 1.20 to 0.50 | 2.26 to 0.96 | 2.55 to 1.15 | -16.5 dB | 1.82 GHz |
| D34 | no switched MIM, 2.0 kohm | 2.32 to 0.66 | 1.97 to 0.60 | 1.67 to 0.46 | 3.13 to 0.87 | 3.51 to 1.06 | -16.5 dB | 1.78 GHz |
| D38 | no switched MIM, 2.2 kohm | 2.15 to 0.60 | 1.84 to 0.55 | 1.56 to 0.43 | 2.86 to 0.79 | 3.21 to 0.96 | -16.5 dB | 1.74 GHz |
| E1 | D38 with 1.5 kohm | 2.72 to 0.80 | 2.28 to 0.72 | 1.94 to 0.56 | 3.79 to 1.09 | 4.30 to 1.31 | -16.5 dB | 1.84 GHz |
| E2 | main inverter 14 units, gm base 9.0, 1.2 kohm, divider MIM 7.8 um | 2.38 to 0.75 | 2.02 to 0.67 | 1.72 to 0.52 | 3.24 to 1.03 | 3.66 to 1.25 | -16.7 dB | 1.92 GHz |
| E3 | E1 with the load's gate resistor at 3.7 kohm | 2.54 to 0.79 | 2.12 to 0.69 | 1.85 to 0.55 | 3.47 to 1.07 | 3.89 to 1.29 | -16.5 dB | 2.12 GHz |
| F46 | E3 with 2.7 kohm | 1.88 to 0.54 | 1.63 to 0.50 | 1.40 to 0.39 | 2.43 to 0.69 | 2.73 to 0.85 | not run | not run |

Attempt A made the resistor most of the time constant, as planned, and narrowed the spread over
the corners at code 0 from 1.9 to 1.7 times, but the resistor and the MIM move together with the
process corner (14% and 11% in the kit), so the spread did not close. The gm branch's gates then
set the top codes, and the zero fell to a third of the pole there. The B attempts show the
trade that remains. Lowering the top code's zero at the fast corners lowers it at ss_hot as well,
because the zero over the pole at one code still moves by 2.1 to 2.4 times between ss_cold and
ff_hot (B8), and
the front end's bandwidth at the top code at ss_hot falls with it. In C1 the switches were
shrunk to suit the small MIM steps, and their junctions had been a good part of the low-pass
node's capacitance at the top codes, so the zero rose. Without the switched MIM (D38) the sweep
is smooth, and code 0 to code 15 span 3.6 times.

The afe bench then showed the failure that decided the rest. On D38, `signoff sim
signoff/piro.toml afe --corner ss_hot` trained to CTLE 13 / VGA 0, not 15, and gave 1.52 GHz
against the bandwidth row's 1.6 GHz (ss_cold trained to CTLE 14 / VGA 0 with 73.2 dBohm and
2.10 GHz in the same run of b0bee0f). Training at ss_hot settles where the zero sits near 0.7 of
the pole, and the bandwidth there follows the boost at that code. With the resistor at 1.5 kohm
(E1) it trained to 14 and gave 1.71 GHz, and the zero's sweep no longer reached the pole at
the fast corners. A main inverter of 14 units with the gm branch scaled to match (E2) gave
1.81 GHz at code 14 in frontend_codes and moved the top code's DC gain to -16.7 dB. A gate
resistor of 3.7 kohm on the load (E3, on E1) gave 2.12 GHz at the trained CTLE 15 in the afe
bench, and with it the low-pass resistor could go back up.

| Low-pass resistor, with the 3.7 kohm gate resistor | Trained code at ss_hot | Bandwidth | Zero over pole at ff_hot |
|---|---|---|---|
| 1.5 kohm (l = 26 um) | 15 / 0 | 2.12 GHz | 4.30 to 1.29 |
| 2.3 kohm (l = 40 um), built | 13 / 0 | 1.83 GHz | 2.99 to 0.94 |
| 2.7 kohm (l = 46 um) | 12 / 0 | 1.70 GHz | 2.73 to 0.85 |

Each row is `signoff sim signoff/piro.toml afe --corner ss_hot -j 1` on the working tree, and
the ratios come from the R10 deck as above. We kept 2.3 kohm, which covers the pole at four
corners fully and leaves 14% of margin on the bandwidth row at ss_hot.

## Results

Every figure below comes from revision f3444d3, with the extracted TIA and the other blocks'
schematics, run one bench at one corner with `signoff sim signoff/piro.toml BENCH --corner C
-j 1` (the noise bench with `--at temp=105`). "Before" is 2c6ca5b, or the run that the
datasheet cites for it.

review_r10_ctle_zero gives the zero over the TIA pole from code 0 to code 15, and the codes
within 20% of the pole:

| Corner | TIA pole | Zero over pole, code 0 to 15 | Codes within 20% | Before |
|---|---|---|---|---|
| tt | 277 MHz | 2.03 to 0.59 | 8 to 12 | 0.88 to 1.20, codes 1 to 15 |
| ss_hot | 246 MHz | 1.74 to 0.54 | 7 to 11 | 0.71 to 1.10, codes 0 to 6 |
| ss_cold | 297 MHz | 1.50 to 0.42 | 4 to 9 | 0.50 to 0.88, codes 0 and 1 |
| ff_cold | 287 MHz | 2.68 to 0.77 | 11 to 14 | 1.26 to 1.61, none |
| ff_hot | 242 MHz | 2.99 to 0.94 | 13 to 15 | 1.41 to 1.96, none |

The front-end rows at the codes that training found (afe and noise benches):

| Corner | Trained CTLE / VGA | Transimpedance | Bandwidth | Fit misfit excess | Input noise at 105 C | Before |
|---|---|---|---|---|---|---|
| ss_hot | 13 / 0 | 74.2 dBohm | 1.83 GHz | -3.75% | 0.636 uA (13 / 0) | 15 / 0, 67.1 dBohm, 2.59 GHz, 1.116 uA |
| ss_cold | 8 / 0 | 76.9 dBohm | 1.74 GHz | -2.02% | same point as ss_hot | 15 / 0, 65.6 dBohm, 3.30 GHz |
| tt | 15 / 0 | 69.2 dBohm | 2.76 GHz | -2.87% | 0.777 uA (15 / 0) | 1.099 uA |
| ff_cold | 15 / 0 | 65.1 dBohm | 3.08 GHz | -1.44% | same point as ff_hot | |
| ff_hot | 15 / 0 | 64.9 dBohm | 1.64 GHz | -3.58% | 0.801 uA (15 / 0) | 0.551 uA at 11 / 2 |

Every row is met at every corner. The bandwidth row has 0.23 GHz (14%) of margin at ss_hot and
0.14 GHz (9%) at ss_cold, against 0.99 GHz and 1.70 GHz before, because training no longer
takes the top code at the slow corners. The noise is lower at ss_hot and tt, since the trained
codes have more gain, and higher at ff_hot, where the CTLE now carries 70% of the noise power.
The "before" figures are those of CI's run of 9af7761 that the datasheet cites.

Whole front end under mismatch, `make frontend-mismatch MISMATCH_POINTS=ss_cold:15:0
MISMATCH_DIR=build/frontend_mismatch_c15` (20 fixed seeds, 70 uA average), against the run at
6212427 in the document on the front end under mismatch:

| ss_cold, CTLE 15 / VGA 0 | f3444d3 | 6212427 |
|---|---|---|
| Samples out of the DCOC's range | 0 of 20 | 3 of 20 |
| Samples below 63 dBohm at 100 MHz | 0 of 20 (70.6 to 74.4 dBohm) | 7 of 20 (59.4 to 72.5 dBohm) |
| Sign of the DC gain lost | 0 | 0 |
| CTLE DC gain, signal half | -16.5 dB nominal, -20.9 to -13.9 dB, sigma 1.7 dB | -22.8 dB, -30.4 to -14.5 dB, sigma 4.7 dB |
| TIA output minus reference | -116.9 to +93.9 mV, sigma 63.5 mV | -590.7 to +298.5 mV, sigma 267.9 mV |
| Sink current | 56.5 to 81.2 uA | 0.0 to 105.2 uA |
| Flag's low edge above 20 uA / high edge below 200 uA | 4 / 0 of 20 | 9 / 4 of 19 |
| Bandwidth | 2.22 to 2.63 GHz | 2.35 to 3.77 GHz |

At the code that training chose at ss_cold, `make frontend-mismatch
MISMATCH_POINTS=ss_cold:8:0 MISMATCH_DIR=build/frontend_mismatch_c8` left no sample out of the
DCOC's range, none below 63 dBohm (76.3 to 77.9 dBohm), and in every sample the flag's edges
lie outside 20 to 200 uA (low edge 7.0 to 18.3 uA, high edge 213.0 to 225.4 uA). The CTLE's DC gain spans
-11.8 to -9.2 dB (-10.6 dB nominal) and the TIA output -46.4 to +53.0 mV from its reference
(sigma 29.3 mV). The bandwidth spans 1.57 to 1.85 GHz, and two of the 20 samples (1.565 GHz and
1.597 GHz) fall below the 1.6 GHz of the bandwidth row, which is judged at the nominal point
(1.74 GHz). The two points took 948 CPU s (CTLE 15) and 1,121 CPU s (CTLE 8), nominal runs
included. They must run one after the other, because the target writes every point of a corner
into the same run folder: a first try that started both at once stopped the second with "another
run is using build/signoff/frontend_mismatch_ss_cold_samples".

Linearity, `make equalizer-linearity CORNER=C` (the gain change at 100 uA peak to peak against
the small-signal gain, then the 1 dB compression input). The CTLE's input and the VGA's worst
points at CTLE 0 are unchanged, since code 0 is unchanged at DC.

| Corner | CTLE code 0 | CTLE code 15 | VGA 1 at CTLE 0 | VGA 2 at CTLE 0 / VGA 7 | VGA 1 / VGA 2 at CTLE 15 |
|---|---|---|---|---|---|
| tt | +0.08 dB, over 1.78 V | -0.26 dB, 1.69 V (-0.30 dB, 1.45 V) | -0.22 dB, 564 mV | -0.90 dB, 789 mV | -0.03 / +0.02 dB |
| ss_hot | +0.26 dB, over 1.69 V | -0.15 dB, 1.47 V (+0.09 dB, 1.19 V) | -0.89 dB, 460 mV | -2.37 dB, 664 mV | -0.17 / +0.14 dB (-0.11 / +0.09 dB) |
| ss_cold | +1.00 dB, 617 mV | +1.10 dB, 809 mV (+2.22 dB, 634 mV) | -1.58 dB, 290 mV | -2.73 dB, 602 mV | -1.01 / +1.05 dB (-0.72 / +0.72 dB) |
| ff_hot | -0.10 dB, over 1.86 V | 0.00 dB, over 1.86 V (+0.08 dB) | -0.07 dB, 693 mV | -0.19 dB, 845 mV | -0.01 / -0.01 dB |

Figures in parentheses are those of 2c6ca5b where they differ: the CTLE column from the note on
the equaliser's linear range, and the VGA at CTLE 15 from the linearity deck that `signoff sim` wrote at
f3444d3 with the `ctle` subcircuit of 2c6ca5b put back, run by ngspice under the bench's
start-up file (only at ss_hot and ss_cold). At
code 15 the CTLE's own expansion at ss_cold halved, while the two VGA stages behind it see twice
the low-frequency swing and move by about 0.3 dB more. The worst figures of the bench, the VGA
at CTLE 0, are those of before.

`ctle_ac` gives a boost from DC to the peak of 9.1 to 17.6 dB at tt and 9.6 to 19.1 dB at
ss_cold, and `frontend_codes` at VGA code 0 gives 1.66 GHz at ff_hot and 3.12 GHz at ff_cold at
CTLE 15, against 0.46 GHz and 0.54 GHz before. The block figures are in the equalizer
document.

The two planted faults that the front-end rows catch were checked outside `signoff`, on copies
in a scratch folder. With the divider's MIM slip (tests/faults/ctle_divider_cap.patch) the
frontend_codes deck at ss_hot reaches 0.36 to 1.07 GHz over the CTLE codes at VGA code 0, so the
bandwidth row fails at whatever code training takes. With the common-mode hold's diode fault
(tests/faults/cmfb_diode_width.patch), the afe command (`python3 -m piro.fit afe`) run on the
ss_hot header and netlist of the afe bench above, with the diode widths patched, trained to
CTLE 12 / VGA 3 and gave 58.6 dBohm against the row's 63 dBohm (and a fit misfit 8.5 points past
its bound), so that fault still fails its row.

With today's training, the model bench (`signoff sim signoff/piro.toml model --corner C -j 1`
at f3444d3) trained to CTLE 8 / VGA 0 at ss_cold in 198.7 us and to CTLE 15 / VGA 0 at ff_hot
in 183.7 us, and the soak carried 10,150,176 and 10,150,144 bits with 0 errors and 0 retrains (model
noise 3.02 and 1.35 mV rms, fit misfit -2.02 and -1.44 points, 8.4 and 9.1 CPU minutes). The
lane bench at ff_hot (`signoff sim signoff/piro.toml lane --corner ff_hot --at iph_pp=100e-6
--at bit_rate=2.5e9 -j 1`, extracted TIA, other blocks schematic, 667 CPU s) trained to 15 / 0
and carried the 127 bits with 0 errors, an eye of 130.4 mV and 0.94 UI, 35.4 pJ/bit, and a model
eye of 144.3 mV (10.7% high). The worst data slicer (d3) opens 121.8 mV against its threshold,
and the transistors sample 23.7 ps ahead of their eye centre (26.2 ps on the model). In CI's run
of 9af7761 the same corner trained to 11 / 2 with 119.2 mV, 0.76 UI and a model eye 15.5% high.
The lane was not run at the other corners.

CPU seconds (user and system) of each run: afe 121 to 146 s a corner, noise 121 to 126 s,
review_r10_ctle_zero 42 s for all five corners, frontend_codes 109 s, ctle_ac 50 s,
equalizer_linearity 32 to 59 s a corner, the mismatch target 948 s at CTLE 15 and 1,121 s at CTLE 8, each beside
other work on the machine. The attempts took 1,268 CPU s in 125 ngspice runs (6 to 11 s a corner on the R10 deck, about
20 s a corner on frontend_codes), and 116 to 131 s for each afe run.

## Why it was taken out again

The sweeping zero was built and measured at f3444d3 with the training of the time, which took
the larger CTLE code among tied scores. With the vertical rule of the threshold work (the tied
code with the larger vertical opening wins), the model trained this CTLE to code 4 at ss_cold
and code 9 at ss_hot, where the low codes keep most of the DC gain and the eye reaches 618 mV at
ss_cold. The afe bench then missed the bandwidth row at both slow corners: 1.28 GHz at ss_cold
(CTLE 4 / VGA 0, 79.0 dBohm) and 1.42 GHz at ss_hot (CTLE 9 / VGA 0, 76.4 dBohm), against 1.6 GHz
(`signoff sim signoff/piro.toml afe --corner C -j 1` on the merged tree, extracted TIA). The
whole lane carried its 127 bits with no error at all five corners on the same tree, and its
eyes ran from 130.5 mV (ff_hot) to 617.8 mV (ss_cold).

Training on the model fitted at each corner's own point gave the same codes at the slow corners
whether a scan that reached an end of the slice range ranked last or by the part of the eye it
found, because there every scan reached an end of the range (the simulator's train mode on the
lane bench's fits of the merged tree). The CTLE of 2c6ca5b stays in the lane, so
W3 and R10 stand as before. A sweeping zero needs low codes whose bandwidth holds the row at the
slow corners, or a training rule that sees bandwidth, before it can come back.

## What is left

- At ff_hot the zero reaches 0.94 of the pole at code 15 and no lower, so the sweep covers 0.94
  to 1.2 there rather than 0.8 to 1.2. The zero at one code still moves 2.0 to 2.2 times between
  ss_cold and ff_hot. Lowering it at ff_hot lowers it at ss_hot too, where training then takes a
  lower code with less boost (F46 above). A time constant that tracks the TIA pole over the
  process, for example a resistor against a MOS capacitor instead of the gates alone, was not
  tried.
- The bandwidth row's margin at the slow corners fell to 14% (ss_hot) and 9% (ss_cold). The
  new training rule that picks, among CTLE codes tied on eye width, the one with the largest
  vertical opening was not on this branch, and it may settle at other codes.
- Training now takes CTLE 8 at ss_cold, where the front end has about 11 dB more gain than at
  the old CTLE 15, so the slicers see a larger eye there. The lane was run at ff_hot only, so
  neither the slow corners' eyes nor the eye's spread over the corners was measured.
- The CTLE's own bandwidth is 3.6 to 3.9 GHz at ss_hot and 3.9 to 4.2 GHz at ss_cold, under the
  4 GHz per stage of finding R11.
- At VGA code 4, the registers' reset code, the front end no longer reaches 1.6 GHz at ss_hot
  at any CTLE code (1.57 GHz at code 15, review_r11_bandwidth at f3444d3). Training leaves VGA
  code 4 at every corner, so no row sees it.
- The mismatch target was run at ss_cold alone, at CTLE 15 and at the trained CTLE 8, and not
  at tt and ff_hot.
