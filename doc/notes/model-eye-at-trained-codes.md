# The model's eye at the trained codes misses at ss_hot

## What was found

At the registers' reset codes (CTLE 8, VGA 0) the model's eye height stayed within 18.9% of the
transistors' at every corner. With the codes that training finds, ss_hot trains to CTLE 1 and
VGA 0, the highest-gain pair, and the model's eye is 858.0 mV against 621.3 mV on the transistors,
an error of 38.1% against the row's 20%. The other corners stay inside the row: tt 16.5% (CTLE 2),
ss_cold 9.8% (CTLE 12), ff_cold 4.3% (CTLE 2) and ff_hot 6.6% (CTLE 12). All figures come from
`signoff sim signoff/piro.toml lane --corner C` at 1bc1de9, schematic, 127 bits a corner.

## Cause

The model compressed its linear sum with V tanh(x / V), with one V for every code, taken from the
DC transfer of the VGA chain at VGA code 7 (1.10 V at ss_hot). Every corner trains to VGA code 0,
where the load devices that the code switches in clamp the swing much earlier: the same DC sweep
gives about 0.5 V there. At 100 uA peak to peak and about 80 dBohm the linear swing at the
slicers is near 1 V, so the model's eye kept growing where the transistors' levels sit near
+-0.4 V (the ones between 346 mV and about 420 mV, the zeros between -276 mV and about -360 mV
at the data slicers' instants).

## Fix, and what is left

The output limit is now fitted at every VGA code and the model applies the one of its current
code (3a99114). The codes don't change with it: the simulator's lane mode, run on the model
bench's fits at each corner's own point, trains to the same CTLE, VGA, data and edge codes as
the lane runs above, and the model's eye at those codes becomes 641.9 mV at tt (8.1%),
754.2 mV at ss_hot (21.4%), 303.3 mV at ss_cold (8.7%), 404.4 mV at ff_cold (1.8%) and
182.7 mV at ff_hot (5.8%). At the stretch points it is 383.0 mV at 50 uA (5.5%) and 351.1 mV at
3.2 Gb/s (4.7%).

ss_hot still misses by 1.4 points. Two causes remain. The DC transfer at code 0 is not symmetric
(about -0.46 V and +0.61 V at the ends of the sweep), which a symmetric tanh fits with 11% misfit.
And the model samples 21 ps later than the transistors at the same data code (39.6 ps against
60.9 ps before the transistor eye centre). Rerun in the eye mode two codes (25 ps) earlier, the
model's eye is 706.7 mV, 13.7% from the transistors, so the clock-path or data-path delay at
ss_hot is the larger part.
The large-signal delay of the chain under overdrive, which the small-signal fits don't see, is the
likely source. The training also settles on the code with the most compression, and the TIA
sized for noise will make low boost codes cost timing margin.

This is the second recorded attempt at the row.

## With the TIA sized for noise

After the TIA was sized for noise, drawn and extracted, and training's tie went to the larger
CTLE code, every corner trains to a high boost code (CTLE 9 to 15) and the model's eye
overstates the transistors' again at 100 uA peak to peak: 29.8% at tt (CTLE 15 / VGA 2),
37.4% at ss_hot (13 / 0) and 21.8% at ff_hot (9 / 1), while ss_cold (15 / 0) stays at 13.9%
(`signoff sim signoff/piro.toml lane --corner C` at 7b6a89e, extracted TIA, other blocks
schematic, 127 bits a corner). At 50 uA the same code range agrees within 4.1% at tt, so the
linear sections hold and the miss is again in compression. At these codes the CTLE passes the
TIA's swing at high frequency with little loss, so the first VGA stage, not the last, limits
first, and a limit fitted from the chain's DC transfer and applied after the whole linear
response does not see that. The next attempt is to fit the compression from a large-signal
transient of the chain at the bit rate at the trained codes, or to place the limit after the
first VGA stage's section in the model.

## Third attempt: the CTLE's input under large signal

We ran the front end alone (photodiode, TIA, CTLE, three VGA stages and the DCOC loop, 100 fF a
side in place of the slicers) with the lane's photocurrent at the trained codes of tt and ss_hot
and probed every stage. Its slicer input matched the lane's `in_p - in_n` to the eye, so the
samplers don't take part. The TIA output followed the fitted front section closely. The miss
starts at the CTLE output, not at the first VGA stage: after a long run of ones the CTLE's output
sags from its peak to well below the linear level, and after a long run of zeros it grows beyond
it. The TIA output swings about 0.75 V on the CTLE's signal half alone, so the CTLE's main
inverter and its low-pass copy leave their square-law region. The VGA stages then carry the
distortion on, and the output limit fitted from the DC transfer adds little at these codes (the
model's linear output at tt, CTLE 15 / VGA 2, peaked at 0.23 V against a limit of 0.79 V).

The model now steps the cascade in time at 64 points a bit and puts `u = v + a v^2 + b v^3` on the
front end's output ahead of the CTLE, with `a` and `b` fitted at every CTLE code from a transient
of the CTLE halves driven by the fitted front end's response to 64 bits of the lane's pattern.
The DCOC sink now integrates the output over each bit, as the loop does, rather than following
the photocurrent, since the polynomial leaves a DC shift at the output that the loop removes.
The output limit per VGA code stays. The fit adds about 140 s of CPU a point, in two decks that
run side by side.

The model's eye at the transistors' trained codes, against the lane runs at 7b6a89e (extracted
TIA, other blocks schematic, 127 bits a corner), is as follows. The model figures come from the
simulator's eye mode (`build/model/piro_sim +mode=eye +ctle=C +vga=V +data_code=D
+data_start_ps=-125` with the corner's `+iph_pp`, `+iph_avg=7e-05` and `+bit_rate`; -212.5 ps at
3.2 Gb/s) on each lane run's own model fit (`fit_model/*.params`) with the new polynomial fitted
on the same netlists. They stand until the lane is rerun.

| Corner | Codes (CTLE / VGA, data) | Transistors (mV) | Model before (mV) | Error before | Model now (mV) | Error now |
|---|---|---|---|---|---|---|
| tt | 15 / 2, 119 | 279.8 | 363.1 | 29.8% | 282.2 | 0.9% |
| ss_hot | 13 / 0, 105 | 336.8 | 462.9 | 37.4% | 354.2 | 5.2% |
| ss_cold | 15 / 0, 12 | 217.5 | 247.8 | 13.9% | 237.3 | 9.1% |
| ff_cold | 9 / 0, 101 | 245.4 | 258.0 | 5.1% | 251.5 | 2.5% |
| ff_hot | 9 / 1, 5 | 200.1 | 243.7 | 21.8% | 233.9 | 16.9% |
| tt, 50 uA pp | 14 / 0, 117 | 139.7 | 145.4 | 4.1% | 141.6 | 1.4% |
| tt, 3.2 Gb/s | 13 / 0, 33 | 234.5 | 343.0 | 46.2% | 246.7 | 5.2% |

ff_hot keeps the largest error, and there the TIA itself is not linear. After a long run of zeros
its output rises more slowly than the fitted front section (at 9.6 ns of the lane's pattern,
-0.053 V against -0.029 V), so the CTLE's peak on the isolated one that follows is 0.068 V in the
front end against 0.089 V in the CTLE's own deck, which takes the fitted front section as its
drive. The CTLE fit can't see what the TIA does, and the model has no large-signal term in the
front end. The model still samples later than the
transistors at the same data code at the slow corners (22 ps at ss_hot, 31 ps at ss_cold, from
the lane runs' `model_sampling_minus_centre_ps` against `sampling_minus_centre_ps`), which this
attempt did not change.

The codes change. The simulator's lane mode (`+mode=lane +seed=1 +data_start_ps=-125`, as the
lane bench runs it) on each model bench's own-point file trains to other codes at most corners
(the same codes on the logic as committed in 2a13f9c, and at tt on the slicer of 873ad97),
so the transistor eye at them is unknown until the lane is rerun. To see whether the model holds
there, we ran the front end alone at those codes with the lane's photocurrent (the deck whose
output matched the lane's slicer input above) and took its eye at the model's mean sampling
instant after each bit's start, and 20 ps earlier, where the transistors sampled at the old codes.
That is an estimate from the front end's transient, not the lane's figure.

| Corner | Before (CTLE / VGA, data) | Now (CTLE / VGA, data, edge) | Model eye (mV) | Front end at the model's instant (mV) | 20 ps earlier (mV) |
|---|---|---|---|---|---|
| tt | 15 / 2, 119 | 14 / 0, 23, 6 | 231.6 | 232.5 | 221.3 |
| ss_hot | 13 / 0, 105 | 10 / 5, 18, 1 | 1316.5 | 1236.4 | 1145.4 |
| ss_cold | 15 / 0, 12 | 6 / 6, 28, 13 | 1935.0 | 1754.7 | 1600.3 |
| ff_cold | 9 / 0, 101 | 15 / 0, 98, 81 | 101.6 | 97.5 | 97.7 |
| ff_hot | 9 / 1, 5 | 9 / 0, 3, 114 | 178.1 | 147.5 | 130.5 |

The stretch points' codes come from the lane runs' fits with the polynomial, as the model bench
does not fit them: 14 / 0 at 50 uA (data 22, one bit and one code after 117) and 13 / 6 at
3.2 Gb/s (data 41, model eye 1051 mV). The choice is sensitive to small changes in the fit. The
same lane mode on the lane runs' own fits with the polynomial, whose slicer fit predates the
slicer's change in a6c7e37 (trim step 1.96 mV against 2.42 to 2.45 mV at tt), trained to 15 / 1 at
tt, 10 / 6 at ss_hot, 5 / 4 at ss_cold, 14 / 0 at ff_cold and 9 / 1 at ff_hot.

Training's scores lie within four steps of each other at every code on the new model (8 to 12
steps at tt, where the old model gave 11 to 15), so single steps and the tie rules pick the code.
At ss_hot, for example, five CTLE codes score 10 steps and CTLE 10 is the largest of them, and at
CTLE 10 VGA 5 scores 11 and wins.

At the model's own instants the front end at the new codes lies 0.4% (tt), 6.5% (ss_hot), 10.3%
(ss_cold) and 4.2% (ff_cold) below the model, so the model holds at the high VGA codes that
ss_hot and ss_cold now train to, where it had not been compared with transistors before. ff_hot
does not hold: at its new VGA 0 the front end gives 147.5 mV against the model's 178.1 mV, 20.7%
apart, and 36% at 20 ps earlier. The TIA's slow edge after a long run is the likely cause here
too, so the lane rerun at ff_hot is likely to miss the row until the model carries the TIA's
large-signal response as well. One way is to drive the CTLE deck from the photodiode through the
TIA, with its DCOC gate held at the balance, and still fit the polynomial against the fitted
front section's output. We tried the fit offline on the front-end transient at ff_hot, CTLE 9 /
VGA 1: it gave a = 0.03 and b = -0.97 in place of -0.14 and -0.56, and a Python replica of the
model's chain (FFT of the same sections, the same output limit) then came within 11.0% of the
transistors' eye at their own instants, against 14.4% with the present fit. That is not in the
model yet, and the deck with the extracted TIA will cost more CPU than the present one.

This is the third recorded attempt at the row.
