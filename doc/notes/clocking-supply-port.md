# Clocking level unpowered inside the lane

With the select and weight complements moved out of the interpolators, the clocking level grew
from 68 to 116 ports. The next lane run failed in its first clock-path fit: clk_d0 stayed at 0 V
for the whole 4.6 ns (`signoff sim signoff/piro.toml lane --corner tt`, schematic, the fit deck
`fit_clock_0.sp`). The same fit deck with the level's supply pin on a node named `vddc` (fed
from `{vdd}`) gave clk_d0's edge at 1.635 ns at code 27, as the level had before the change.

Cause: the same ngspice parameter substitution as in the note on the lane's supply port. With
vdd near the end of a port list this long, the port is read as the global parameter vdd and
becomes a floating node. The clocking_skew bench did not show it, because it feeds the level
from a node named `vdd_clk`.

Fix: the clocking level lists vdd and vss first, as the lane does. The samplers level (70 ports,
vdd last) was checked with an operating point in which a slicer's latch node sits at 1.78 V.
