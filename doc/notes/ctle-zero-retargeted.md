# CTLE zero placed for a TIA pole that moved

The CTLE was first tuned for the planned TIA input pole of 320 MHz, with its zero between 306 MHz and 395 MHz at tt. The TIA as built has no input capacitor (see the note on the TIA input pole), and review_r10_ctle_zero fitted its pole at 642 MHz at tt and 581 MHz at ss_cold, with 6.9 dB and 7.6 dB of loss at 1.25 GHz. The zero-to-pole ratio was then 0.48 to 0.62 at tt and 0.33 to 0.54 at ss_cold, so the CTLE boosted from well below the pole.

The zero was moved up to the measured pole. The switched MIM step went from 56 fF to 27 fF for bit 0, the low-pass resistor from about 160 ohm to about 100 ohm, and the copy inverter from 7 to 8 units to bring the time constant at the top codes down. The code step of the gm branch stayed at 0.51 unit. A smaller step (0.44 unit) kept the zero within 10% of the pole at every code at tt, but left the front end at 1.59 GHz at best at ss_hot, under the 1.6 GHz of the specification, so the larger step was kept and the top codes boost beyond the pole.

With the final sizes the ratio is 0.72 to 1.18 at tt (within 20% at codes 0 to 13) and 0.47 to 0.94 at ss_cold (within 20% at codes 0 to 7), against a TIA pole of 623 MHz at tt and 569 MHz at ss_cold. The zero falls faster than the TIA pole toward ss_cold because the copy inverter's source resistance, which slows there, is most of the low-pass time constant.

All figures come from the schematic, with `signoff sim signoff/piro.toml review_r10_ctle_zero --corner tt` and `--corner ss_cold`, and `signoff sim signoff/piro.toml review_r11_bandwidth --corner ss_hot` for the step comparison (with the VGA at code 2).

The TIA has since been sized for noise, and review_r10_ctle_zero fits its pole at 306 MHz at tt and 321 MHz at ss_cold. The zero was moved back down onto it with larger MIM steps (60 fF to 615 fF) and 160 ohm of low-pass resistance, with the copy inverter and the gm branch unchanged. The ratio is now 0.86 to 1.18 at tt (every code within 20%) and 0.53 to 0.92 at ss_cold (codes 0 to 3 within 20%). The note on the TIA sized for noise gives the reason for the wider spread at ss_cold.
