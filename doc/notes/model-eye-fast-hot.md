# The model's eye at fast hot silicon and 1.71 V

## What was found

The lane bench at ff, 105 °C and 1.71 V (`signoff sim signoff/piro.toml lane --corner ff_hot -j 1
--at vdd=1.71 --at iph_pp=100e-6 --at bit_rate=2.5e9`, revision db7fb46, extracted TIA) trained
to CTLE 12, VGA 2, data 60 and edge 45 and carried the period with 0 errors, but its eye is
93.5 mV on transistors and 113.1 mV on the model, an `eye_height_error_pct` of 21.0% against the
`model_agreement` row's 20%.

The whole gap is in the ones. The lowest ones on transistors are 39.8 mV (d1, bit 12 of the
period, after five zeros) and 40.8 mV (d3, bit 6, after six zeros), and the model puts the lowest
ones of those slicers at 59.5 mV. The highest zero (d1, bit 0, after seven ones) is -53.6 mV on
both, and the sampling instants agree within 2.5 ps, with the transistors 26.2 ps ahead of their
own eye centre. At ff, -40 °C and 1.71 V the same bits are the worst ones and zeros (74.1 and
-65.3 mV), and there the model agrees within 2.7%. The locked ff_hot corner at 1.89 V has the
same shortfall (49.5 mV against 69.4 mV in the lane document's run at 3f03090, a 15.8% error in
CI's run of 9573189), so the lower supply shrinks the eye rather than opening a new gap.

## Cause

The TIA's pole moves with its output level, and the model holds it fixed. At the balance the
TIA's output sits at about 0.80 V, and the PMOS of its inverter (XMP1) has 0.22 V of headroom
above its saturation voltage at ff, 105 °C and 1.71 V (schematic). A run of zeros lifts the
output by about 0.32 V, the PMOS enters its linear region, and the inverter's gain falls from 8.3
to 5.3. The TIA's closed-loop pole then drops from 285 MHz to 224 MHz (extracted TIA), so the front end leaves a run of zeros
slowly, and a one after that run comes up short. A run of ones takes the output down by the same
amount, but the NMOS keeps 0.21 V of headroom there and the pole only drops to 268 MHz, so a zero
after a run of ones comes out nearly as the linear model has it. The model carries the TIA as one
small-signal section fitted at the balance, and the CTLE's polynomial is fitted on that section's
linear output, so nothing in the model sees the TIA's level.

### The front end alone

The deck `review/frontend_runs.sp` drives the front end as the lane has it (extracted TIA, the
other blocks' schematics, the eight slicers in precharge as its load, the DCOC loop closed at its
balance) with 100 uA peak to peak around 70 uA at 2.5 Gb/s and 40 ps edges. The pattern is twelve
ones, six zeros and an isolated one, then twelve zeros, six ones and an isolated zero, so each
isolated bit has the other one's history mirrored. It prints each stage's difference (signal half
minus reference half), signed so that a one is positive, at the lane's sampling instant and at the
stage's own peak, and the swing of each isolated bit from the level just before it. The swing
asymmetry is the isolated one's swing less the isolated zero's, over their mean. The runs below
are `make frontend-runs` (`signoff sim review/frontend_runs.toml frontend_runs --corner C -j 1
--at vdd=V --at ctle_code=N --at vga_code=N --at sample_ps=T`) on the decks of 85fcfb1, and the
50 uA row the same with `--at iph_pp=50e-6` at e35a050. The tt and ss_hot rows were run at the
instant of ff_hot (404 ps), so only their swings are used.

| Point | Codes | Isolated one / zero at the instant | Settled one / zero | TIA | CTLE | VGA 1 | VGA 2 | VGA 3 |
|---|---|---|---|---|---|---|---|---|
| ff, 105 °C, 1.71 V | 12 / 2 | +42.1 / -57.5 mV | +127.6 / -130.3 mV | -13.8% | -5.1% | -6.7% | -5.5% | -6.6% |
| ff, 105 °C, 1.89 V (ff_hot) | 11 / 2 | +49.7 / -70.8 mV | +140.3 / -141.4 mV | -11.4% | -8.7% | -8.9% | -8.7% | -8.9% |
| ff, 105 °C, 1.71 V, 50 uA pp | 12 / 2 | +25.6 / -31.1 mV | +65.1 / -67.2 mV | -6.1% | -2.5% | -3.2% | -2.7% | -3.2% |
| ff, -40 °C, 1.71 V | 12 / 1 | +74.5 / -66.5 mV | +98.1 / -107.3 mV | -3.0% | +8.7% | +7.6% | +8.5% | +7.8% |
| tt, 27 °C, 1.8 V | 15 / 0 | | | -5.7% | +12.1% | +13.3% | +13.5% | +14.4% |
| ss, 105 °C, 1.71 V (ss_hot) | 15 / 0 | | | -14.9% | +21.2% | +26.6% | +22.2% | +26.7% |

The front end alone gives the lane's shortfall. Its isolated one at ff, 105 °C and 1.71 V is
42.1 mV against the lane's 40.8 mV (d3, bit 6 of the period, after six zeros), and its isolated
zero -57.5 mV against the lane's highest zero of -53.6 mV (after seven ones, where the deck has six).
At the locked ff_hot the deck gives +49.7 / -70.8 mV against the lowest one and highest zero of the
lane document (+49.5 / -69.3 mV, CTLE 11 / VGA 2), so the clocked slicers add nothing to the
shortfall. The settled levels are symmetric within 3 mV at ff_hot, and the DCOC gate moved 0.3 uV over the run,
so neither a static even-order term, a common-mode shift nor the DCOC is behind it. The TIA is the
first and most asymmetric stage at both fast hot points, and at -40 °C its asymmetry is a quarter
of that. Halving the photocurrent swing halves the asymmetry at every stage, as a term of second
order in the swing would. At ff, 105 °C and 1.71 V the CTLE takes back part of the TIA's deficit
(-5.1%) and the VGA stages hold it near -6%. At the slower corners the CTLE turns the deficit into a surplus of
the ones. That is the CTLE's own large-signal behaviour, which the model's polynomial is fitted
to (on the lane benches' fits at 2e22e9b the linear section alone misses the CTLE by 15% at
ss_hot, code 15, and by 1% at ff_hot, see the model fits' section on the CTLE under large
signal).

### The TIA at the one and zero levels

The deck `review/tia_levels.sp` holds the DCOC gate at the balance of the average photocurrent,
as the loop holds it through a run, and takes the operating point and the TIA's small-signal
response at 20, 70 and 120 uA, which are a settled zero, the balance and a settled one. The slicer
load is 100 fF of MIM a side. With `--schematic --at devices=1` it also prints the inverter's
devices (`make tia-devices`), since the extracted TIA renames them. The gain is the inverter's
(gm of both devices over gds of both).

| Point | Run | TIA out, zero / balance / one | Pole, zero / balance / one | Transimpedance, zero / balance / one | PMOS Vds over Vdsat at zero / balance | Gain, zero / balance / one |
|---|---|---|---|---|---|---|
| ff, 105 °C, 1.71 V | extracted | 1.124 / 0.801 / 0.471 V | 224 / 285 / 268 MHz | 74.6 / 75.8 / 75.5 dBohm | | |
| ff, 105 °C, 1.71 V | schematic | 1.128 / 0.805 / 0.474 V | 234 / 305 / 286 MHz | 74.8 / 75.9 / 75.6 dBohm | 0.566 / 0.697, 0.888 / 0.667 V | 5.3 / 8.3 / 7.4 |
| ff, 105 °C, 1.89 V (ff_hot) | extracted | 1.188 / 0.864 / 0.534 V | 231 / 284 / 268 MHz | 74.8 / 75.7 / 75.5 dBohm | | |
| ff, 105 °C, 1.89 V (ff_hot) | schematic | | 242 / 304 / 286 MHz | 75.0 / 75.8 / 75.7 dBohm | 0.676 / 0.762, 0.999 / 0.734 V | 5.6 / 8.3 / 7.4 |
| ff, -40 °C, 1.71 V | extracted | 1.108 / 0.797 / 0.485 V | 296 / 330 / 322 MHz | 75.2 / 75.5 / 75.4 dBohm | | |
| ff, -40 °C, 1.71 V | schematic | | 316 / 356 / 347 MHz | 75.3 / 75.5 / 75.5 dBohm | 0.583 / 0.448, 0.894 / 0.425 V | 8.0 / 9.6 / 9.2 |
| ff, -40 °C, 1.89 V (ff_cold) | schematic | | 317 / 351 / 341 MHz | 75.3 / 75.5 / 75.5 dBohm | 0.695 / 0.511, 1.006 / 0.491 V | 8.0 / 9.4 / 9.0 |
| tt, 27 °C, 1.8 V | schematic | | 281 / 351 / 325 MHz | 76.6 / 77.2 / 77.0 dBohm | 0.562 / 0.517, 0.936 / 0.493 V | 8.5 / 12.2 / 10.7 |
| ss, 105 °C, 1.71 V (ss_hot) | schematic | | 218 / 339 / 280 MHz | 77.0 / 78.6 / 78.1 dBohm | 0.424 / 0.532, 0.860 / 0.501 V | 6.6 / 14.3 / 10.4 |
| ss, -40 °C, 1.71 V (ss_cold) | schematic | | 344 / 405 / 385 MHz | 77.9 / 78.2 / 78.1 dBohm | 0.460 / 0.288, 0.879 / 0.266 V | 13.1 / 16.7 / 15.2 |

The PMOS enters its linear region in a run of zeros at the two hot corners only. At fast hot
silicon its saturation voltage (0.67 to 0.73 V at the balance) is the largest of any corner, and at
ss_hot the swing is the larger one (0.44 V against 0.32 V), since RF is high there. At tt it stays
45 mV above its saturation voltage and at the cold corners 0.13 V or more. The NMOS keeps 0.15 V
or more of headroom in a run of ones at every point run (0.463 V over 0.257 V at ff, 105 °C and
1.71 V). At ss_hot the pole drops further than at ff_hot (to 0.64 of the balance's), but there
the CTLE's expansion of the ones leaves the eye set by the zeros, and a short one after a run of
zeros does not reach it. At ff_hot the chain after the TIA does not turn the deficit into a
surplus, so the short one sets the eye.

## Fix, and what is left

Nothing is built, because any change to the model or the TIA moves every row of the sign-off.

We propose a model change. The front-end section keeps its fitted zeros and poles, and its
lowest pole (the TIA's) follows the TIA's output level: the fit adds the two ac runs of
`review/tia_levels.sp` at the zero and one photocurrents with the DCOC held, and the model moves
that pole along a quadratic through the three points as a function of its own TIA output, with
the midband transimpedance treated the same way. The expected effect is that the model's one after
a run of zeros falls at ff_hot (pole at 0.79 of the balance's at 1.71 V and 0.81 at 1.89 V, on the
extracted TIA) by about the 20 mV that it now exceeds the transistors by, while its zeros move
little (0.94). At ff_cold (0.90 at 1.71 V) the correction is a few millivolts, in the direction of
the 2.7% by which the model is high there. At tt (0.80) and ss_hot (0.64, both on the schematic)
it lowers the ones after a run of zeros too, but there the transistors' ones stand well above
their zeros, so the model's eye should move little.
These expectations are from the figures above, not from a model run, and the lane bench at every
corner would have to confirm them. A cheaper change, fitting the CTLE's polynomial on the
transistor TIA's own output rather than on the linear section's, was considered. A static
polynomial can't hold a pole that moves with the level, so it would close only part of the gap.

A circuit change would give XMP1 more headroom on the zeros side. The DCOC could balance the TIA
output about 0.1 V below its trip point by skewing the dummy TIA's reference, which gives the
PMOS 0.1 V more and takes 0.1 V from the NMOS's 0.54 V. The sink would then carry about 0.1 V
over RF (some 14 uA) less at every photocurrent, which moves it toward the DCOC's low limit near
10 uA at a low average photocurrent, so the DCOC range would have to be checked first. A PMOS
with a lower saturation voltage at the same current needs more width, which lifts the trip point and adds input
capacitance against the photodiode's. Neither was simulated.

Not run: the model on the mirrored pattern, since the model bench takes the lane's bits and
nothing drives it with another pattern, so the model's own isolated one and zero are known only
from the lane's period. The tia_levels runs at tt, ss_hot, ss_cold and ff_cold (1.89 V) are on the schematic only.
