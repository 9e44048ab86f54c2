# DCOC offset moved when the setting changed

## What failed

The first DCOC amplifier made its tracking setting from a 1:50 output mirror with a
single-finger output device, and its fast setting by switching in ten more fingers
through source switches. The input-referred offset was then different in the two
settings: `signoff sim signoff/piro.toml dcoc_amp --corner ss_cold` (schematic)
gave -3.0 mV in tracking and +4.1 mV in fast, a shift of 7 mV at the slicer input
when the sequencer changes setting after offset calibration.

## Cause

The mirrors run in weak inversion, where a few millivolts of threshold or
drain-voltage difference is a large current ratio error. The source switches dropped
several millivolts, and a single-finger device does not match a multi-finger one in
the models (4% in a test mirror at tt).

## Fix

Both settings now use the same mirrors (20-finger diodes, 2-finger outputs, all from
one finger size) and differ only in tail current: 15 nA in tracking and 20 uA more in
fast. The same run now gives 1.0 mV in tracking and 2.1 mV in fast at ss_cold, and
-0.7 mV and 1.3 mV at tt.
