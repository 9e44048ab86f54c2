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
