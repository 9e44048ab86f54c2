# Unequal load on interpolator 0

Interpolator 0 drives two clk_buf inputs on each output (its slicer buffer and the retiming buffer), while interpolators 1 to 3 drive one. In the clocking level that made clk_d0 and clk_d2 12.2 ps later than the six other sampling clocks at tt, more than half of the 20 ps skew budget between interpolators.

Each output of interpolators 1 to 3 now also drives an unloaded clk_buf, so every interpolator output sees two buffer inputs. The largest deviation of the eight sampling clocks from their slots dropped to 0.01 ps at tt and 0.16 ps at ss_cold in the schematic. The six extra buffers cost about 0.8 mW in all.

Both figures are `clocking_skew_max_ps` from `signoff sim signoff/piro.toml clocking_skew --corner tt` (schematic), before and after the change, and `--corner ss_cold` for the second.
