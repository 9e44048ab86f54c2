# The common-mode hold fault crashed the afe bench at ss_hot

## What was found

The planted circuit fault on the common-mode hold first drew its diode n devices w=30 instead
of w=3. CI's `signoff run signoff/piro.toml` then reported the fault as not caught: at ss_cold
the afe bench printed 58.1 dBohm, but at ss_hot it stopped in the model fit ("V tanh(x / V)
misses the VGA chain's DC transfer by 16% of V at VGA code 7"), and a bench that stops gives
the row no value there, which signoff does not count as a catch.

## Cause

At ten times the width the holds pull the VGA chain's common mode down far enough that its DC
transfer is no longer close to a tanh, so the fit's own check stops the bench before any
transimpedance is measured.

## Fix

The slip is now w=18 (six times the width). Both slow corners then run to the end:
`signoff sim signoff/piro.toml afe` on a patched copy gave 58.3 dBohm at ss_hot, under the
specification's 63, and 66.1 dBohm at ss_cold (extracted TIA, other blocks schematic). At w=12
both corners stayed above 63 dBohm (71.1 and 72.2), so that slip would not be caught.
