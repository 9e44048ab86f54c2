# TIA sized for noise

## What was wrong

The first TIA was built from 24 chain units with 5.6 kohm of feedback, so its input
pole sat near 700 MHz and photodiode, pad and TIA lost only 6.9 dB at 1.25 GHz
(`channel_loss` at tt), where the specification sizes the TIA for noise and expects
12 dB (see the note on the TIA input pole). With its output held, its input presented
150 fF against the 300 fF of photodiode and pad, and RF was smaller than the output
swing allows.

## Sizing

We sized the input inverter first. A noise-optimised TIA makes the gate capacitance of
its input device about equal to the capacitance it must charge from the photodiode,
because the channel noise of the inverter, referred to the input, grows with the total
input capacitance and falls with gm, and in the chain's unit both gm and the gate
capacitance grow with width. The photodiode is 100 fF (c_pd) and the pad 200 fF
(`rx_pad_cap` at tt), and the TIA's input capacitance with its output held grows by
5.7 fF a unit (150 fF at 24 units and 309 fF at 52 units, `tia_ac` at tt, sink and
wire included), so the inverter is now 52 units (nfet_01v8_lvt 52 um at 0.15 um, pfet_01v8_lvt 104 um at
0.35 um, 26 fingers each). Device flavour, length and P/N ratio stay those of the chain,
so the TIA output still idles at the CTLE's trip point. No capacitor was added at the
input.

RF was then made as large as the output swing allows. At 100 uA peak-to-peak around
the 70 uA average, with the sink held at its operating point, the output must stay in
the range where both devices of the inverter are saturated, which is about half the
supply. A 0.69 um res_high_po of 16.5 um (8.3 kohm at tt) swings the output by 0.89 V
at ss_hot, the worst corner (52% of its 1.71 V), and the small-signal transimpedance
at either end of the swing stays within 0.51 dB of its value at the average at every
corner (`tia_ac`). It also puts `channel_loss` at -12.1 dB, the middle of the
specification's window of -13 dB to -11 dB. A longer resistor buys little: at 18 um
the same benches give 0.96 V at ss_hot (56% of the supply) with the low end 0.63 dB
down, and -12.8 dB at tt, near the edge of the window. Note that RF alone does not set
the pole, because the unit's gain is only about 4: the input resistance is roughly RF
over one plus that gain.

The DCOC loop gain grows with the DC transimpedance, so the integrating capacitor of
the DCOC amplifier grew by the RF ratio (1.48), from 62 um to 75.4 um square of
cap_mim_m3_1 (7.7 pF to 11.4 pF at tt). The amplifier's transconductance, mirrors and
offsets are unchanged.

| Figure | Before | After | Run |
|---|---|---|---|
| TIA inverter | 24 units | 52 units | |
| RF | 5.6 kohm | 8.3 kohm | |
| Input capacitance, output held (input_cap_ff) | 150 fF | 309 fF | `tia_ac`, tt |
| channel_loss loss_1g25_db | -6.9 dB | -12.1 dB | `channel_loss`, tt |
| Midband transimpedance of the TIA (zt_db) | 74.1 dBohm | 77.3 dBohm | `tia_ac`, tt |
| Single-pole fit of the roll-off (pole_fit_mhz) | 701 MHz | 333 MHz | `tia_ac`, tt |

## What it did

Every figure below comes from the schematic, with
`signoff sim signoff/piro.toml BENCH --corner CORNER` from the project root. The
"before" column is the same bench on the netlists of revision 2e18753, the last one
with the first TIA.

| Figure | Bench, corner | Before | After |
|---|---|---|---|
| TIA input-referred noise (input_noise_ua) | `tia_noise`, ss_hot | 0.20 uA | 0.13 uA |
| Front-end noise, CTLE code 8, VGA code 0 (input_noise_ua) | `frontend_noise`, ss_hot | 0.49 uA | 0.31 uA |
| Front-end noise, CTLE code 12, VGA code 0 (input_noise_ctle12_ua) | `frontend_noise`, ss_hot | 0.69 uA | 0.45 uA |
| TIA and dummy power (tia_power_mw) | `tia_ac`, tt | 5.6 mW | 12.2 mW |
| Front-end power, CTLE code 8, VGA code 0 (frontend_power_mw) | `frontend_ac`, tt | 37.1 mW | 43.6 mW |
| TIA output swing at 100 uA pp (swing_v) | `tia_ac`, tt | 0.51 V | 0.76 V |
| TIA output swing at 100 uA pp (swing_v) | `tia_ac`, ss_cold | 0.57 V | 0.84 V |
| TIA output swing at 100 uA pp (swing_v) | `tia_ac`, ss_hot | 0.60 V | 0.89 V |
| Highest transimpedance with at least 1.6 GHz, VGA code 0 | `frontend_codes`, ss_cold | 78.7 dBohm, 1.62 GHz (CTLE 4) | 78.9 dBohm, 1.62 GHz (CTLE 9) |
| Highest transimpedance with at least 1.6 GHz, VGA code 0 | `frontend_codes`, ss_hot | 76.0 dBohm, 1.63 GHz (CTLE 8) | 75.7 dBohm, 1.76 GHz (CTLE 12) |
| Highest DCOC tracking corner (CTLE 0, VGA 7, 120 uA) | `review_r8_dcoc_corner`, ss_cold | 21.6 kHz | 22.0 kHz |

The front end is quieter at equal bandwidth: at ss_hot the old netlists reach 1.63 GHz
at CTLE code 8 with 0.49 uA, and the new ones 1.76 GHz at CTLE code 12 with 0.45 uA.
The TIA alone drops from 0.20 uA to 0.13 uA. The specification's limit is 1.5 uA at
105 C.

The TIA and dummy draw 12.2 mW at tt, about twice the 6 mW of the power budget, because
both are 52 units of the chain's inverter. The lane bench was not rerun, so the energy
per bit of the lane is not measured with the new TIA. The 6.5 mW added at tt is about
2.6 pJ/bit at 2.5 Gb/s, against the 19.2 pJ/bit that the lane bench gave at tt with the
first TIA.

At the slow corners the rows of the specification still have room: with VGA code 0,
CTLE codes 9 to 15 keep 1.6 GHz at ss_cold and codes 12 to 15 at ss_hot, with 74.7 to
75.7 dBohm at code 12, against limits of 1.6 GHz and 63 dBohm. The transimpedance at
the codes that reach 1.6 GHz hardly moved, because the 3.2 dB gained in the TIA is spent
by the CTLE boosting from a lower pole. The registers' reset code, CTLE 8 with VGA 0,
now gives only 1.41 GHz at tt, 1.51 GHz at ss_cold and 1.16 GHz at ss_hot
(`frontend_ac`), so a run at the reset codes is no longer representative of a trained
lane.

The DCOC loop stays as it was: the tracking corner is 22.0 kHz at ss_cold at the
highest-gain codes (limit 30 kHz), and `review_r3_polarity` gives +59.3 mV (tt) and
+70.1 mV (ss_cold) for a +10 uA step, settling within 1 mV in 1.52 us and 1.25 us.

## CTLE zero

The CTLE zero was moved down onto the new pole by larger switched MIM steps (60 fF to
615 fF instead of 29 fF to 222 fF) and 160 ohm instead of 100 ohm of low-pass
resistance, as described in the equalizer document. `review_r10_ctle_zero` fits the
TIA pole at 306 MHz at tt and 321 MHz at ss_cold. The zero-to-pole ratio runs from 1.18
to 0.86 at tt, within 20% at every code, and from 0.92 to 0.53 at ss_cold, within 20%
only at codes 0 to 3. The pole now rises by 5% toward ss_cold, while the zero falls
with the resistor and MIM corners and, at the top codes, with a boost that grows at
cold (21.4 dB from DC to the peak at code 15 at ss_cold against 19.2 dB at tt,
`ctle_ac`). At the top codes the zero therefore sits nearly an octave below the pole
at ss_cold, and the front end peaks by 4.6 dB to 5.6 dB there at codes 12 to 15
(`frontend_codes`, ss_cold). The first TIA's pole fell toward ss_cold, which is why the
old CTLE met the goal at more codes there (0 to 7).
