# The lane was handed a data offset that training never set

The simulator's lane mode took the data code that the CDR held most often over the last 10
us of its final segment, and formed the edge code from one register read of both codes.
The data interpolator follows its target one step a word, so while the loop dithers the
two codes read at one instant are not the trained offset apart. The lane at tt at a3ba7e8
was handed data 23 and edge 8, 15 steps apart, where training had written an offset of 16,
and the stretch lanes 119 / 102 (17 steps) and 32 / 17 (15 steps). In the lane run at tt
after the fix, the single read at the handover showed data 25 and edge 8, 17 steps apart.
The printed span was the largest minus the smallest data code, so a loop dithering across
the 127-to-0 wrap would have printed 127.

The lane mode now reads the edge code at each of the last 64 words, takes its mean around
the circle of 128 codes and forms the data code as the loop filter does, the edge code
plus the data offset modulo 128. The span is taken after unwrapping. Both are small
functions in the simulator's modes header with a test at the wrap
(tests/test_code_circle.py). The mode also reads the logic's error flags at the handover
and stops with their names when one is raised.

`signoff sim signoff/piro.toml lane --corner tt --at iph_pp=100e-6 --at bit_rate=2.5e9 -j 1`
at c78e1d2 (schematic blocks, 127 bits compared) then handed the lane the loop's mean instead
of its most frequent data code, one step earlier than before.

| Figure | a3ba7e8 | c78e1d2 |
|---|---|---|
| CTLE / VGA / data / edge | 15 / 0 / 23 / 8 | 15 / 0 / 22 / 6 |
| settled span (edge code, unwrapped) | | 4 |
| bit errors in 127 | 0 | 0 |
| eye height | 190.1 mV | 183.4 mV |
| eye width | 0.91 UI | 0.91 UI |
| energy | 22.0 pJ/bit | 22.0 pJ/bit |
| model eye (error) | 192.4 mV (1.2%) | 188.2 mV (2.6%) |
| sampling minus centre | -13.9 ps | -28.2 ps |
| model sampling minus centre | | -20.7 ps |

The step of 12.5 ps moves the transistors' sampling 14 ps further ahead of their eye centre,
and the eye falls by 7 mV, so at tt the trained data offset of 16 sits early on the
transistors' eye. The code handed over is now the loop's own mean, and moving the operating
offset to the centre of the eye is a matter for training.

## A word is two clock cycles

The first version read the edge code once a `clk` cycle, 6.4 ns, and so averaged the last 32
words, not 64. The read now steps by two cycles. The model's lane mode was run with both versions
on the fitted sets and data phases of every lane point of CI's run of 432c571 (five corners and
both stretch points). The settled data and edge codes, the trims and the model's eye came out the
same at every point, so the transistor lanes of that run stand. Only the printed span changed,
from 5 to 6 steps at ss_cold and ss_hot.
