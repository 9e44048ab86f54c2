# TIA input pole sat near 700 MHz, not 320 MHz

## What was found

The plan puts the TIA input pole near 320 MHz, so that photodiode, bond wire, pad and
TIA lose about 12 dB at 1.25 GHz. Built from the chain's inverter unit (nfet_01v8_lvt
at 0.15 um, pfet_01v8_lvt at 0.35 um, Wp/Wn = 2) at the 6 mW budget, the TIA loses
only 6.2 dB at tt and 5.7 dB at ss_cold (`tia_rolloff_1g25_db`), a single-pole fit
of 701 MHz and 761 MHz
(`signoff sim signoff/piro.toml tia_ac --corner tt` and `--corner ss_cold`,
schematic). The unit's own gain is only about 3.8, so the input resistance is about
RF/4.8 and the 300 fF of photodiode and pad alone put the pole well above 320 MHz.

## What it does to the chain

A CTLE zero placed for 320 MHz boosts from well below this pole, and the front end
peaks. The CTLE zero has since been moved up to the measured pole (see the note on the
retargeted CTLE zero). With those netlists and VGA code 0, `frontend_codes`
(schematic) shows 0.7 dB to 4.1 dB of peaking above the 100 MHz value over the CTLE
codes at tt, and 2.6 dB to 8.3 dB at ss_cold, the most at the top codes.

## What was tried

A 530 fF MIM (16 um square) on the TIA input and on the dummy input gives exactly the
planned response: 12.0 dB at 1.25 GHz and a 325 MHz fit at tt, with the TIA's own
input-referred noise at 105 C almost unchanged (0.20 uA, `tia_noise`, ss_hot). With
the equaliser netlists of that run, the chain then lost gain at equal bandwidth: at
ss_cold and VGA code 0, the highest transimpedance that still reached 1.6 GHz was
69.5 dBohm with the capacitor (CTLE code 13) against 79.3 dBohm without it (CTLE
code 4), both from `frontend_codes` (ss_cold, schematic). The specification's
slow-corner transimpedance row is 63 dBohm, so the capacitor was left out.

## How it was resolved

The TIA has since been sized for noise (see the note on the TIA sized for noise): 52
units with 8.3 kohm of RF and no input capacitor. `channel_loss` now gives -12.1 dB at
tt and `review_r10_ctle_zero` fits the pole at 306 MHz (tt) and 321 MHz (ss_cold), both
from the schematic. The CTLE zero was moved back down onto that pole. The R10 bench
fits the TIA pole and the CTLE zero over the same band in one run, so those are the
figures to compare (`tia_ac`'s single-pole fit of its own roll-off, with a 30 fF load,
gives 333 MHz at tt). Unlike the
capacitor tried above, the larger RF raises the transimpedance by 3.2 dB, so at ss_cold
and VGA code 0 the highest transimpedance that still reaches 1.6 GHz is 78.9 dBohm
(CTLE code 9, `frontend_codes`, ss_cold, schematic), about what the first TIA gave.
