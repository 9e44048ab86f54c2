# Divider outputs before the counter was cleared

The first divider gated div2 and div4 with rst alone, while its counter was cleared only by rst_sync, two flip-flops later. A release of rst less than about three clock edges after it was raised therefore let the outputs show the counter running free from its power-up state until rst_sync reached it.

At ff_hot, with the release placed one period after the first clock edge, review_r2_order saw word_clk rise and fall (falling at 4.25 ns) before the synchronized release had even reached the counter. The check counted that pulse as the first word clock edge, read the output register before its first load (all ones) at the next one, and reported the word as misordered. The slow run at ss_cold passed by chance.

The outputs are now gated by a NOR2 of rst and rst_sync, so they stay low until the counter has been cleared by rst_sync and then start from the cleared count. The review deck now holds rst over three clock edges before any release, as the logic does, and the divider needs rst high for at least two clock periods.

The failure came from the schematic in `signoff sim signoff/piro.toml review_r2_order --corner ff_hot`, at 0 UI of spacing and release step 0 with the release at first_edge + period.
