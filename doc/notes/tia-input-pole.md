# TIA input pole sits near 700 MHz, not 320 MHz

## What was found

The plan puts the TIA input pole near 320 MHz, so that photodiode, bond wire, pad and
TIA lose about 12 dB at 1.25 GHz. Built from the chain's inverter unit (nfet_01v8_lvt
at 0.15 um, pfet_01v8_lvt at 0.35 um, Wp/Wn = 2) at the 6 mW budget, the TIA loses
only 6.2 dB at tt and 5.7 dB at ss_cold, a single-pole fit of 701 MHz and 761 MHz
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

## What is needed

The CTLE zero should keep following the TIA pole, which finding R10 of the design
review asks for. Note that the single-pole fit of `tia_ac` (701 MHz at tt, 761 MHz
at ss_cold, with a 30 fF load) is not the same fit as the CTLE's own R10 bench uses,
so the two should be compared in one bench. If the chain is instead brought back to
320 MHz, the capacitor is two lines in blocks/tia.sp (XCIN and a matching XCIND on
the dummy input).
