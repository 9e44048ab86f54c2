# CTLE zero far above the TIA pole at the fast crossed corners

At the two fast crossed corners the CTLE's fitted zero sits well above the TIA's input pole at every code, so the review finding R10 (zero within 20% of the pole) is missed there over the whole code range (1.27 to 1.70 times the pole at ff_hot_lv and 1.21 to 1.67 at ff_cold_highrc over codes 0 to 15), not only at the high codes as at ss_cold. Those figures are from the circuits of e610711. On the divider of d5aa473 the zero sits 1.36 to 1.87 times the pole at ff_hot_lv and 1.16 to 1.55 at ff_cold_highrc, and R10 run at the locked ff_hot (2e22e9b) gives 1.41 to 1.96, so the locked fast corner shares the miss (document on the crossed corners).

| Corner | TIA pole, single-pole fit | CTLE zero, codes 0 / 8 / 15 | Zero over pole |
|---|---|---|---|
| tt | 309 MHz | 361 / 281 / 291 MHz | 1.17 / 0.91 / 0.94 |
| ff_hot_lv (ff, 1.71 V, 105 C, low R and C) | 271 MHz | 402 / 363 / 461 MHz | 1.48 / 1.34 / 1.70 |
| ff_cold_highrc (ff, 1.89 V, -40 C, high R and C) | 246 MHz | 388 / 308 / 411 MHz | 1.58 / 1.25 / 1.67 |

The pole comes from `tia_ac` on the extracted TIA and the zero from `ctle_ac` on the schematic, both `signoff sim review/crossed_corners.toml BENCH --corner C` on the blocks of e610711. At tt these two benches give the same ratios as `review_r10_ctle_zero` (1.18, 0.92 and 0.94), so the ratios can be compared with that check.

The cause is that the two ends move apart. The CTLE's low-pass time constant is the copy inverter's source resistance and 160 ohm against the gates and the MIM steps, so the zero rises with fast inverters and low capacitors. The TIA pole falls with the TIA's own gain (low supply, high temperature) and with a larger feedback resistor. At ff_hot_lv the fast inverters and low capacitors lift the zero while the low supply and heat lower the pole, and at ff_cold_highrc the high resistor lowers the pole to 246 MHz (14.3 dB of roll-off to 1.25 GHz) while the fast inverters keep the zero up.

It was not mended here, because the equaliser is being redesigned. The redesign must be checked against these two corners: either the zero follows the pole there, or the front end's bandwidth and the eye at those corners show that the boost left over is enough.
