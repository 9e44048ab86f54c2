# Time step failure in the interpolator walk

The review_r7_walk deck stopped at 31.3 ns with "Timestep too small" when it ran with a 4 ps print step. That instant is the falling edge of ck0 and the rising edge of ck4, and the run got past it with the divider removed, so the divider's dynamic nodes and the coincident source edges together trip the step control. Neither `method=gear`, `.option sparse` nor a larger `minbreak` helped.

The deck now runs with a 10 ps print step, and the whole walk then completes at tt and at ss_cold. The counted edges don't depend on that step, and the pulse widths it prints are interpolated at the 50% crossing.

The failure showed in `signoff sim signoff/piro.toml review_r7_walk --corner tt` (schematic), and again in ngspice with the kit's tt files for the three variants above.
