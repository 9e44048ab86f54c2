# Standard-Vt inverters are too slow for the chain at ss_cold

The equalizer was first sized with sky130_fd_pr__nfet_01v8 and __pfet_01v8 at L = 0.15 um and Wp/Wn = 2, the flavour the TIA used at the time. At ss_cold (1.71 V, -40 C) the trip point of that inverter sits at 0.79 V, only just above the threshold, so a 1 um unit draws 2.4 uA and gives 87 uS. Its gm over 2 pi times its own input and output capacitance is 2.8 GHz. A stage with 4 dB of gain into a copy of itself can't exceed about 1.8 GHz, far short of the 4 GHz that every stage must keep at ss_cold.

The low-Vt flavour fixes it. With sky130_fd_pr__nfet_01v8_lvt at L = 0.15 um and sky130_fd_pr__pfet_01v8_lvt at its minimum L = 0.35 um, Wp/Wn = 2, the unit draws 24 uA at ss_cold and reaches 9.7 GHz, and its trip point stays near mid-rail at every corner.

| Unit inverter (Wn = 1 um) | tt | ss_cold |
|---|---|---|
| standard Vt, trip point | 0.872 V | 0.789 V |
| standard Vt, current | 25 uA | 2.4 uA |
| standard Vt, gm/(2 pi (Cin + Cout)) | 12.7 GHz | 2.8 GHz |
| low Vt, trip point | 0.865 V | 0.846 V |
| low Vt, current | 60 uA | 24 uA |
| low Vt, gm/(2 pi (Cin + Cout)) | 12.5 GHz | 9.7 GHz |

The figures come from the schematic, run with `signoff sim signoff/piro.toml equalizer_inverter --corner tt` and `--corner ss_cold`. Every amplifier inverter of the CTLE, the VGA and the CMFB now uses the low-Vt pair, and the TIA uses the same pair, so the DC-coupled chain keeps one trip point.
