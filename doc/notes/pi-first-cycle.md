# Interpolator delay taken in the first clock cycle

The first pi_linearity deck measured each code on the first clock edge after t = 0. At tt it reported a wrap step (code 127 to code 0) of 28 ps and an INL of 15 ps, all of it in the last segment, and at ss_cold a wrap step of 69 ps and an INL of 42 ps. Only the last segment mixes ph7 with the second edge of ph0, and every other segment saw the first edge of its phases.

The slow shared nodes of the interpolator are meant to move slower than the 200 ps phase spacing, and they do not settle fully within half a period. So the first edge, which starts from the settled operating point, is not the steady-state edge, and the last segment was being compared with the others under different conditions. The error was in the measurement, not in the circuit. The deck now takes every code on the second cycle, after one full cycle of every phase, and all eight segments then repeat to within 1 ps at tt.

The first figures came from `signoff sim signoff/piro.toml pi_linearity --corner tt` (schematic) with the earlier deck, and from the same deck run in ngspice with the kit's ss corner files at 1.71 V and -40 C.
