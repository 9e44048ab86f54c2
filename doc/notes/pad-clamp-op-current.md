# Pad clamp to vdd drew a false current at the operating point

## What failed

Every transient of the TIA with the pad started away from its operating point. In
`signoff sim signoff/piro.toml review_r3_polarity --corner tt` (schematic) the
difference out_p - out_n read 1.8 mV at t = 0 and 113 mV one nanosecond later, and
the DCOC gate then drifted for about a microsecond before the photocurrent step.
The TIA output alone fell by 60 mV in the first nanosecond with no stimulus at all.

## Cause

The clamp from pad to vdd was the kit diode sky130_fd_pr__diode_pd2nw_05v5. At the
operating point its reverse current comes out in steps of 2^-16 A (15.26 uA) instead
of the picoamperes it carries, because the diode's very small internal series
resistance turns into a huge conductance and the solver's round-off shows through. A
DC sweep of the diode alone at 0.84 V reverse bias gave -15.26 uA at tt, and the
earlier version of `rx_pad_cap` printed 15 uA of pad leakage at ss_cold. The
transient then relaxed to the true solution, which looked like a 13 uA step of
photocurrent. The pw2nd diode to vss does not show the effect.

## Fix

The clamp to vdd is now the drain junction of a PMOS held off (gate, source and body
at vdd, 40 um wide), which is the same p+ to n-well junction modelled inside BSIM.
The pad still presents 200 fF at tt (`rx_pad_cap`, tt, schematic), and the R3 run
now starts with the DCOC loop at rest (before_step 1.4 mV, the operating-point
value).
