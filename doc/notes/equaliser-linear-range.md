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

## Second attempt at the bandwidth row: a divider ahead of the CTLE

The attempt started the CTLE with a divider of res_high_po (about 3 kohm in series, 1.9 kohm to a
self-biased inverter of 4 units at the trip point) with 65 fF of MIM across the series resistor,
so both inverters saw 0.45 to 0.46 of the TIA's swing and the TIA saw no DC load. The dummy
half was the same subcircuit. The VGA's load steps went from 0.9 unit to 0.7 unit, which raises
code 0 by about 1.1 dB a stage and leaves code 7 where it was, to win back part of the divider's
6.8 dB. Source degeneration was not used, because the drop across it comes out of an overdrive
that is already short at ss_cold. A split of the signal across both halves ahead of the CTLE
needs a path between the halves, and the model's fit of the CTLE drives the two halves from
separate sources, so it would not see it.

## Results of the second attempt

Linearity, `signoff sim signoff/piro.toml equalizer_linearity --corner C`, schematic except the
extracted TIA, 70 uA average (200 uA gives the same figures within 0.1 dB). "Before" is the bench
of 852eee7 on the circuits of e610711, "after" on those of 1645473. Each entry is the gain change
at 100 uA peak to peak against the small-signal gain, then the 1 dB compression input as a
peak-to-peak swing at that stage's input.

ff_cold did not finish within the bench's 10 minutes at either revision, since the DC sweep's
extremes need gmin stepping there.

| Corner | CTLE input | CTLE code 0 | CTLE code 15 | VGA 1 at CTLE 0 | VGA 2 at CTLE 0 / VGA 7 |
|---|---|---|---|---|---|
| tt before | 757 mV | -0.34 dB, 906 mV | +1.89 dB, 645 mV | -1.70 dB, 539 mV | -3.37 dB, 773 mV |
| tt after | 752 mV | +0.08 dB, over 1.78 V | -0.30 dB, 1.45 V | -0.22 dB, 564 mV | -0.90 dB, 789 mV |
| ss_hot before | 889 mV | -1.54 dB, 790 mV | +4.70 dB, 511 mV | -2.07 dB, 443 mV | -4.27 dB, 620 mV |
| ss_hot after | 883 mV | +0.26 dB, over 1.69 V | +0.09 dB, 1.19 V | -0.89 dB, 460 mV | -2.37 dB, 664 mV |
| ss_cold before | 845 mV | -0.99 dB, 847 mV | +7.64 dB, 275 mV | -1.67 dB, 291 mV | -5.45 dB, 506 mV |
| ss_cold after | 839 mV | +1.00 dB, 617 mV | +2.22 dB, 634 mV | -1.58 dB, 290 mV | -2.73 dB, 602 mV |
| ff_hot before | 658 mV | -0.51 dB, 877 mV | +0.04 dB, 1.05 V | -0.55 dB, 734 mV | -1.91 dB, 848 mV |
| ff_hot after | 654 mV | -0.10 dB, over 1.86 V | +0.08 dB, over 1.86 V | -0.07 dB, 693 mV | -0.19 dB, 845 mV |

The bench also prints each side's gain from the average to its end. That shows the even-order
part, which the peak-to-peak figure cancels: after the fix the CTLE's sides still differ by
about +-2 dB at ss_hot and code 0, and by up to +5.8 dB at ss_cold and code 15.

Trained codes and rows, `signoff sim signoff/piro.toml afe --corner C` and `noise --corner C`, extracted TIA, other blocks schematic. The "before" figures are those
of a3ba7e8. The afe bench at ss_cold on a copy of the tree with the circuits of e610711 gave the
same 8 / 0, 79.7 dBohm and 1.42 GHz.

| Figure | Before | After (1645473) |
|---|---|---|
| ss_cold codes (CTLE / VGA) | 8 / 0 | 14 / 0 |
| ss_cold transimpedance | 79.7 dBohm | 67.6 dBohm |
| ss_cold bandwidth | 1.42 GHz (missed) | 2.63 GHz |
| ss_hot codes | 13 / 0 | 15 / 0 |
| ss_hot transimpedance | 74.4 dBohm | 67.0 dBohm |
| ss_hot bandwidth | 1.88 GHz | 2.19 GHz |
| Input noise at ss_hot, 105 C | 0.503 uA (13 / 0) | 1.089 uA (15 / 0; CTLE 70.8%, VGA 12.2%) |
| Input noise at tt, 105 C | 0.623 uA (15 / 0) | 1.084 uA (15 / 0; CTLE 73.1%, VGA 15.6%) |
| Input noise at ff_hot, 105 C | 0.527 uA (15 / 0) | 1.002 uA (15 / 0; CTLE 70.0%, VGA 22.0%) |

The bandwidth row is met at both slow corners, and the transimpedance keeps 4.0 dB of margin at
ss_hot. The planted fault of the common-mode hold (tests/faults/cmfb_diode_width.patch, on a
copy) still fails the transimpedance row there, with 48.5 dBohm at the trained 15 / 0, and the
model's fit runs through it. The noise more than doubled. The divider's resistors themselves add little, since the
MIM across them limits their noise bandwidth. Most of it is the CTLE's own devices, whose noise
the divider no longer shrinks against the signal, while the subtraction that cuts the signal at
low frequency adds the noise of both paths.

The afe runs fit the model's large-signal polynomial u = v + a v^2 + b v^3 at every CTLE code
(v in volts at the TIA output). At ss_cold, on a copy of the tree with the circuits of e610711
(`signoff sim signoff/piro.toml afe --corner ss_cold`, trained 8 / 0, 79.7 dBohm, 1.42 GHz),
the cube term b ran from -1.39 to -0.21 per V^2 over codes 0 to 15 and the square term a from
-0.63 to -1.14 per V. After the fix b lies between +0.15 and +0.46 per V^2 and a stays near
-1.0 per V. The residual of the linear section alone fell from 22 to 52% of the response's rms
to 24 to 31%, and with the polynomial from 12 to 41% to 8 to 13%. At ss_hot a is -0.41 to
-0.55 per V and b within +-0.16 per V^2, with residuals of 12 to 15% without the polynomial and
3 to 5% with it (the model's fit document records 19 to 40% and 9 to 32% there before). So the
cube term shrank severalfold, while the square term, which carries the even-order part, did not
shrink at ss_cold and is now most of what the polynomial carries. The fit ran without complaint
on the new circuit, and every code's residual sits well inside its bound in piro/fits.py.

## What the second attempt left

- At ss_cold the CTLE still expands by 2.2 dB at code 15 and the first VGA stage compresses by
  1.6 dB at CTLE code 0. More division would fix ss_cold, but about 0.30 of the swing, which
  ss_cold needs, would take the noise at ss_hot to about 1.5 uA by the same scaling.
- At CTLE code 0 and VGA code 7 the second VGA stage compresses by 2.4 dB and 2.7 dB at the slow
  corners (0.9 dB at tt). The
  CTLE's low-frequency gain spans 14 dB over its codes, so no single divider keeps the top-gain
  pair linear while code 15 keeps 63 dBohm at VGA code 0.
- The even-order distortion remains. A split across both halves would cancel it, for example by
  feeding the dummy TIA's input from the signal output through a resistor, which is a change to
  the drawn TIA.
- The eye at the five corners is not measured, since the lane was not run. As a rough guide, the
  same sweeps give a low-frequency output swing at CTLE 15 and VGA 0 of 143 mV at tt, 214 mV at
  ss_hot, 209 mV at ss_cold and 118 mV at ff_hot (460 mV, 426 mV and 191 mV at the last three
  before the divider), a spread of 1.8 over those four corners. Whether training then holds the
  eye within a factor of two, and above 80 mV at the slow corners, needs the lane at every corner.
- At the fast corners the front end's bandwidth is well under 1 GHz at every code, before and
  after the divider, and the divider lowered it further: 0.51 GHz before and 0.38 GHz after at
  CTLE 15 and VGA 0 at ff_hot, 0.54 GHz after at ff_cold (`frontend_codes --corner ff_hot` on
  both trees). No row judges it, but it bears on the eye at ff_hot. The divider's capacitor is
  sized a little under the gates behind it, and at the fast corners the CTLE's zero also sits
  well above the TIA pole (556 MHz at code 15 at ff_hot, ctle_ac).

## Why the second attempt's divider was left out

The lane was then run on the divider with the training that ranks codes by the probe offset
(`signoff sim signoff/piro.toml lane --corner C` at 9907ffe, which merged the divider of 1645473
with the logic and training of that time, extracted TIA, 127 bits a corner). ss_cold trained to CTLE 15 / VGA 0 and
carried the period with 0 errors, a 150.2 mV eye, 0.90 UI and a model eye 9.0% high. ff_hot
trained to CTLE 10 / VGA 3 and carried it with 0 errors and a 109.4 mV eye (66.5 mV before), but
only 0.57 UI wide, and the model's eye was 131.5 mV, 20.2% above the transistors' against the
model agreement row's 20%. The front end's bandwidth at the fast corners is well under 1 GHz at
every code, and the divider's extra pole took it from 0.51 to 0.38 GHz at CTLE 15 / VGA 0 at
ff_hot, so the ISI that the model fits least well grew. A row that is met can't be given up for
another, so the CTLE went back to what it was and the bandwidth row stayed open with this as its
second recorded attempt.

## Third attempt: the divider compensated against the gates' Miller load

The divider came back as in the second attempt, 3 kohm of res_high_po in series and 1.9 kohm to
a self-biased inverter of 4 units, so the tap sees 0.44 to 0.45 of the TIA's swing, and the VGA's
load steps stayed at 0.7 unit. What changed is the MIM across the series resistor. `ctle_ac` now
prints the tap over the CTLE's input with both inverters and their real loads behind it. With
65 fF the tap fell by 1.9 dB at 2.5 GHz at tt, 1.3 dB at ss_hot and 2.6 dB at ff_hot (code 15),
so the gates behind it, with the main inverter's Miller part, come to about 120 fF at tt and
140 fF at ff_hot. Gate capacitance is largest at the fast corners while the MIM is smallest
there, so no single size is flat at every corner. We sized it for ff_hot, where the lost edge
speed costs most, and the slow corners are slightly over-compensated, which acts as a small
passive zero.

| Corner | Tap at 1 MHz | 2.5 GHz against 1 MHz, 65 fF | 2.5 GHz against 1 MHz, 113 fF |
|---|---|---|---|
| tt | 0.439 | -1.91 dB | +0.78 dB |
| ss_hot | 0.445 | -1.29 dB | +1.29 dB |
| ss_cold | 0.447 | not run | +1.42 dB |
| ff_hot | 0.439 | -2.62 dB | +0.13 dB |

The tap never falls below its 1 MHz value up to 2.5 GHz with 113 fF (7.35 um square). Each half
now loads the TIA with 58 fF at 1 GHz at tt, against 117 fF with no divider and 43 fF with
65 fF. The largest low-pass MIM step is 645 fF, as in the second attempt. With the lighter load the
TIA pole is fitted at 277 MHz at tt (306 MHz before the divider). Figures
come from `signoff sim signoff/piro.toml ctle_ac --corner C` (schematic) at 2e22e9b, and the
65 fF column from the same bench on the working tree before it.

### Results of the third attempt

Linearity, `make equalizer-linearity CORNER=C` (`signoff sim review/equaliser.toml
equalizer_linearity`) at 2e22e9b, schematic except the extracted TIA, 70 uA average. The DC
sweep doesn't see the capacitor, so these equal the second attempt's "after" rows. ff_cold was
not run. Each entry is the gain change at 100 uA peak to peak against the small-signal gain,
then the 1 dB compression input as a peak-to-peak swing at that stage's input.

| Corner | CTLE input | CTLE code 0 | CTLE code 15 | VGA 1 at CTLE 0 | VGA 2 at CTLE 0 / VGA 7 |
|---|---|---|---|---|---|
| tt | 752 mV | +0.08 dB, over 1.78 V | -0.30 dB, 1.45 V | -0.22 dB, 564 mV | -0.90 dB, 789 mV |
| ss_hot | 883 mV | +0.26 dB, over 1.69 V | +0.09 dB, 1.19 V | -0.89 dB, 460 mV | -2.37 dB, 664 mV |
| ss_cold | 839 mV | +1.00 dB, 617 mV | +2.22 dB, 634 mV | -1.58 dB, 290 mV | -2.73 dB, 602 mV |
| ff_hot | 654 mV | -0.10 dB, over 1.86 V | +0.08 dB, over 1.86 V | -0.07 dB, 693 mV | -0.19 dB, 845 mV |

The small-signal gain averaged over the swing, which is what a fast edge sees, moves the CTLE by
-0.23 to +0.02 dB at tt, ss_hot and ff_hot at codes 0 and 15, and by +0.5 dB at ss_cold.

Front-end rows, `signoff sim signoff/piro.toml afe --corner C` and `noise --corner C` at
2e22e9b, extracted TIA, other blocks schematic (the document on the front-end rows has the
tables).

| Figure | 432c571, no divider | Second attempt (1645473) | Third attempt (2e22e9b) |
|---|---|---|---|
| ss_hot codes (CTLE / VGA) | 9 / 4 | 15 / 0 | 15 / 0 |
| ss_hot transimpedance | 87.9 dBohm | 67.0 dBohm | 67.1 dBohm |
| ss_hot bandwidth | 1.02 GHz (missed) | 2.19 GHz | 2.59 GHz |
| ss_cold codes | 14 / 0 | 14 / 0 | 15 / 0 |
| ss_cold transimpedance | 71.3 dBohm | 67.6 dBohm | 65.6 dBohm |
| ss_cold bandwidth | 2.81 GHz | 2.63 GHz | 3.30 GHz (5.5 dB of peaking) |
| Input noise at 105 C, ss_hot / tt / ff_hot | 0.273 / 0.623 / 0.460 uA | 1.089 / 1.084 / 1.002 uA | 1.116 / 0.810 / 0.569 uA |

The 432c571 figures come from CI's run of that revision. The planted fault of the common-mode
hold (tests/faults/cmfb_diode_width.patch, on a copy of 2e22e9b) trains ss_hot to CTLE 11 /
VGA 4 and still fails the transimpedance row there, with 58.5 dBohm against 63 dBohm, 4.5 dB
short (and 1.51 GHz of bandwidth).

At ff_hot the front end's bandwidth at VGA code 0 now runs from 0.42 GHz at CTLE 0 to 0.68 GHz at
CTLE 11 and 0.46 GHz at CTLE 15, against 0.38 GHz at CTLE 15 in the second attempt and 0.51 GHz
with no divider (`signoff sim signoff/piro.toml frontend_codes --corner ff_hot` at 2e22e9b,
extracted TIA, other blocks schematic).
review_r10_ctle_zero at 2e22e9b gives the reason it stays under 1 GHz. The TIA pole there is
242 MHz and the CTLE zero 1.41 to 1.96 times above it over the codes, against 0.88 to 1.20 at
tt, 0.71 to 1.10 at ss_hot and 0.50 to 0.88 at ss_cold. That is the spread the note on the
crossed corners' CTLE zero describes, and the divider doesn't change it.

The lane, `signoff sim signoff/piro.toml lane --corner C --at iph_pp=100e-6 --at
bit_rate=2.5e9 -j 1` at 2e22e9b, extracted TIA, other blocks schematic, 127 bits a corner.
Sampling is the trained instant minus the eye centre, on the transistors and on the model.

| Corner | CTLE / VGA / data / edge | Bit errors | Eye height | Eye width | Energy | Model eye (error) | Sampling, transistors / model |
|---|---|---|---|---|---|---|---|
| tt | 15 / 0 / 85 / 70 | 0 of 127 | 140.1 mV | 0.98 UI | 21.6 pJ/bit | 145.0 mV (3.5%) | -24.8 / -17.7 ps |
| ss_hot | 15 / 0 / 69 / 55 | 0 of 127 | 205.9 mV | 0.94 UI | 15.0 pJ/bit | 210.0 mV (2.0%) | -40.3 / -20.4 ps |
| ss_cold | 15 / 0 / 106 / 92 | 0 of 127 | 182.7 mV | 0.89 UI | 10.6 pJ/bit | 170.0 mV (7.0%) | -54.9 / -28.9 ps |
| ff_cold | 13 / 0 / 67 / 51 | 0 of 127 | 87.5 mV | 0.94 UI | 32.9 pJ/bit | 91.8 mV (4.9%) | -4.5 / -4.9 ps |
| ff_hot | 11 / 1 / 98 / 83 | 0 of 127 | 90.7 mV | 0.77 UI | 35.1 pJ/bit | 107.7 mV (18.8%) | -30.3 / -31.7 ps |

The stretch points at tt, the same bench at `--at iph_pp=50e-6` and at `--at bit_rate=3.2e9`,
carried the period with 0 errors as well: at 50 uA it trained to 15 / 1 / 86 / 71, with an
86.6 mV eye of 0.99 UI and a model eye 1.4% high, and at 3.2 Gb/s to 13 / 0 / 0 / 113, with
209.0 mV, 0.98 UI and a model eye 2.8% high.

Every row that was met stays met, and the bandwidth row is now met at both slow corners. The
model's eye at ff_hot is 18.8% high, inside the row's 20% but with little room, against 14.8% at
432c571 with no divider and 20.2% in the second attempt.
The eye now spans 87.5 mV (ff_cold) to 205.9 mV (ss_hot), a ratio of 2.35 over the five corners,
against 84.2 mV to 961.1 mV (11.4) at 432c571. It is not yet within the factor of two that design
review U1 asks for. Every corner but ff_hot trains to VGA code 0, so the spread is the spread of
the front end's gain at that code, and only a lower gain at VGA code 0 at the slow corners, paid
for out of the transimpedance margin (2.6 dB at ss_cold), would close it.

## What is left

- The CTLE zero's spread over the corners. At ff_hot it sits 1.4 to 2.0 times above the TIA
  pole, so the fast corners' front end stays under 0.7 GHz, and the model's eye there is the one
  nearest its bound. The zero's low-pass time constant follows the copy inverter's speed and the
  resistor and MIM corners, and B follows the copy inverter's gain, which only the gm branch
  sees. `ctle_ac` with that gain printed (the low-pass node over the tap at 1 MHz, on a copy of
  2e22e9b) gives 0.900 at ss_cold, 0.859 at tt and 0.805 at ff_hot, the same at every code. Near
  cancellation that spread of about 11% changes B at code 15 by a factor of about 1.7 between ss_cold and
  ff_hot (the DC gain at code 15 against code 0 differs by 4.7 dB between them), which is most of
  the zero's spread there. The next step is a copy stage whose gain holds over the corners,
  set by a ratio of matched devices rather than by their output conductance. Two quick tries on
  a copy of 2e22e9b (`ctle_ac` at ss_cold, tt and ff_hot) did not give it. Driving the main
  inverter from the copy node turns the subtraction into a sum, because the copy inverts. A copy
  pair of twice the channel length moved its gain further (1.84, 1.10 and 0.95), because that
  pair's trip point no longer matches the tap's.
- At ss_cold the CTLE still expands by 2.2 dB at code 15 and by 1.0 dB at code 0, and the first
  VGA stage compresses by 1.6 dB at CTLE code 0. More division would fix it at the cost of noise.
- The second VGA stage compresses by 2.4 dB and 2.7 dB at CTLE 0 / VGA 7 at the slow corners.
  No trained code of this attempt uses that pair.
- The transistors sample 40 ps and 55 ps ahead of their own eye centre at ss_hot and ss_cold,
  which is the offset design review U3 covers and not the equaliser's.
- The noise at ss_hot, 1.116 uA at the trained 15 / 0, is four times the 0.273 uA of CI's run
  at 432c571 (at 9 / 4), and 74% of the specification's 1.5 uA.


`make equalizer-linearity CORNER=C` runs the linearity bench on the present circuits. It is not
part of the sign-off run.
