# Coupling between the TIA halves in the layout

## What was found

The first clean layout put the two gate tracks (`in`, `dummy_in`) next to each other in the
channel, and the `out` and `ref` drain tracks next to each other over both rows. Its
extracted netlist (`signoff run signoff/tia.toml --only drc,lvs,pex`) had 7.6 fF from `in` to
`dummy_in` and 7.6 fF from `out` to `ref`. The dummy is meant to carry no signal, and this
coupling puts part of the input on the reference half, so the difference `out - ref` is
smaller at high frequency than the signal half alone.

## Cause

The interleaved array runs the wires of both halves the full length of the rows, 0.19 um
apart in metal2.

## Fix

The supply track now runs between `out` and `ref` over each row and reaches its rail in
metal3, a vss track runs between the two gate tracks, and the sink drains lie on either side
of their vss track. The same run then gave 3.4 fF from `in` to `dummy_in` and 2.8 fF from
`out` to `ref`, and with the end units of the final layout 3.6 fF and 2.8 fF. What is left
comes mostly from the gate tracks passing over the gate bars of the other half.
