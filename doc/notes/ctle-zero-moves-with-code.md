# CTLE zero moved with the code

The first CTLE had a fixed low-pass RC (about 3.9 kohm of res_high_po and 32 fF of MIM, plus the gate of the copy inverter) in front of the copy inverter, and the code tuned only the gm of the low-pass branch. Since the zero sits B times below the low-pass pole, the zero fell as the boost rose: from 467 MHz at code 0 to 131 MHz at code 15 at tt, while the boost ran from 8 dB to only 16 dB. Against the 320 MHz TIA pole that is a ratio from 1.46 down to 0.41.

We now move the pole with the boost. The code switches MIM steps on the low-pass node (more capacitance at low codes) in step with the gm branch, so B times the time constant stays roughly constant. The copy inverter now drives the resistor, which keeps the TIA output free of the low-pass load, and the gain units were resized for 6.6 dB to 24.5 dB of fitted boost. With the switched steps the zero stayed between 306 MHz and 395 MHz at tt over the 16 codes. It was later moved up to the measured TIA pole, which is described in the note on the retargeted CTLE zero.

The failure was seen on the schematic with `signoff sim signoff/piro.toml ctle_ac --corner tt` on the first netlist. The current figures are in the equalizer block document.
