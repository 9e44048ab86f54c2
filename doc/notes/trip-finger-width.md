# Trip point depends on the finger width

A VGA stage with its input held at the measured trip point settled 28 mV low (0.837 V against 0.865 V at tt), and the pair without CMFB sat 37 mV low. The offset is not a circuit fault: the kit's low-Vt models are binned by finger width, and the trip point was taken from a unit with 1 um n fingers while the blocks use 2 um n fingers and 4 um p fingers.

| Low-Vt inverter, Wp/Wn = 2, one finger | trip at tt | trip at ss_cold |
|---|---|---|
| Wn = 0.5 um | 0.870 V | 0.856 V |
| Wn = 1 um | 0.865 V | 0.846 V |
| Wn = 2 um | 0.850 V | 0.830 V |
| Wn = 4 um | 0.847 V | 0.818 V |

The offset matters because a VGA stage has a DC gain above 1, so an offset at one stage grows along the chain unless the CMFB holds it. The blocks now keep 2 um n fingers and 4 um p fingers (equal finger counts) wherever the size allows, and every bench takes the trip point from a single-finger unit of that size. With that, the stage output sits at 0.852 V for a trip point of 0.850 V at tt.

The figures come from the schematic. The offset was seen with `signoff sim signoff/piro.toml cmfb_hold --corner tt` (open_cm_0 = 0.828 V against a 0.865 V bench trip point), and the finger widths were compared in a variant of the equalizer_inverter bench at tt and ss_cold.
