# The fit's slice search ran out at ss, -40 C, 1.89 V

## What failed

The model bench at ss_cold stopped in the fit of its drift point at -40 C and 1.89 V: "the slicer
threshold at slice level -32 (-249.88 mV) reached the end of its search". The fit bisects each
slice threshold over a fixed window, then +-250 mV, and a threshold at the window's edge is
refused.

## Cause

The slice DAC's step is not linear at the slow corners (the slicer's block document, Slice
level). At ss and -40 C the input pair works near its threshold while the slice pair, with up to
300 mV of gate difference, does not, so the shift bends upwards at the ends of the code. At
1.89 V the ladders also swing 10% further than at 1.71 V. The window held every corner's own
point but not this drift point.

## Fix

The window is now +-400 mV with one more bisection step, which keeps the resolution under 0.2 mV
(c56b606). The model bench at ss_cold then fitted all four drift points and met every row
(`signoff sim signoff/piro.toml model --corner ss_cold -j 1` at 50992f6: train_time 279.6 us,
0 errors in 10,150,144 soak bits). The bend itself is the open item `slice-step`.
