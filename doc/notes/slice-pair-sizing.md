# Sizing the slice pair

The slice level moves a data slicer's threshold through a third pair on the slicer's tail and x nodes, driven by the slice DAC (the slicer's block document, Slice level). We wanted a shift that is the DAC's gate difference times a ratio that holds over the corners, so that a step in mV from the DAC is a step in mV at the slicer input at every corner, and the offset row still met. Six things went wrong on the way.

The exploratory runs below are `ngspice -b` on decks of the slicer_trim kind (clock through 50 ohm, input through 300 ohm, common mode from the tied CMFB), with the model header that signoff writes for each corner and the slice gates driven from ideal sources at the common mode plus and minus half a gate difference, through a series resistor. "Gain" is the threshold shift over the gate difference. The offset figures come from `signoff sim signoff/piro.toml slicer --samples 30 --corner C -j 1` on the schematic of each version.

## A slice pair with held gates moved with the corner

The first slice pair had its gates straight on the slice lines, with a MIM capacitor on each to hold them. With devices equal to the input pair (5 um) the gain at +-75 mV was 1.36 to 1.39 at ff_cold with 35 fF and 1.64 to 1.68 with 140 fF, against 1.01 to 1.27 at ss_cold. A half-width pair (2.5 um, 35 fF) gave 0.78 to 0.81 at ff_cold and 0.55 to 0.56 at ss_cold.

The cause is the input pair's own gate network. Its gates reach `in_p` and `in_n` through the series switches, and the kick of the tail and of the splitting x nodes moves them during the decision, by an amount that depends on the switch's on-resistance and so on the corner. A gate held by a capacitor moves less, so the slice pair won by a corner-dependent margin.

The fix gives each slice gate a copy of the input's series switch (its gate at vdd, the level that `cal_b` holds in operation) and of its neutraliser, scaled with the pair, with the MIM capacitor on the DAC side, where the chain's output holds `in_p`. With a full-size pair and the input held still, the gain was then 0.98 to 1.00 at ss_cold, 1.02 to 1.05 at tt and 1.04 to 1.07 at ff_cold for gate differences of +-75 and +-150 mV, with a 4 kohm source.

## The bench's first edge read twice the shift at ss_cold

The trim sweep of slicer_trim gives the first decision +50 mV and searches the second. Run that way, the slice sweep at ss_cold read -176 mV and +118 mV at slice levels -16 and +16, about twice the DAC's gate difference, and ran to the end of its search (+-320 mV) at +-24. At ss_cold a series switch with its source near the top of the input range conducts weakly, so in the 0.56 ns between the input step and the clock edge the latch's gate had not followed a large step away from +50 mV. The slice gates are static and don't have that lag.

The slice sweep now gives both decisions the input under test, which is the slicer's static threshold. The trim sweep keeps its +50 mV first edge, since its thresholds stay within about 110 mV. The lag itself is a property of the input path at ss_cold and is seen by every slicer in the lane, with or without the slice pair.

## The divider's resistors were longer than drawn

The DAC's divider was first drawn with 4.5 um res_high_po_0p35 resistors, meant as 4.6 kohm for a 4.7 mV gate step at 1.8 V. An operating point of the DAC alone gave 5.49 mV at tt, because the resistor's heads add to a short body. The step from an operating point of the DAC is now the figure that the divider is drawn to (the block document has it per corner). It moves with vdd (1.71 V at the slow corners, 1.89 V at the fast ones), since the ladders swing between the rails.

## The zero point sat 14 mV above vcm

The ladders' common mode is 63/128 of vdd, from 4 mV below the slicers' common mode (ss_hot) to 67 mV above it (ff_cold), and `vcm` in the lane is the CMFB's sense node, about 25 kohm. Tying the divider's midpoint to `vcm` would have pushed a few uA into it and moved the common mode of all eight slicers, so the DAC's zero point is a diode-connected low-Vt inverter with the CMFB's proportions. Drawn at 0.84/1.68 um it sat 14 to 20 mV above `vcm`, and the full-size slice pair, its gates that much higher than the input pair's, had a gain of 1.11 to 1.19 in slicer_trim at four corners. With one finger of the CMFB's own devices (1.5/3 um) the zero point lies within 4 mV of `vcm`, and the full-size pair's gain at ss_hot fell to 1.00 (slice step 4.74 mV against a gate step of 4.75 mV).

## A full-size pair broke the offset row

The full-size pair adds as much current to the x nodes as the input pair, so the x nodes fall about twice as fast and the integration gain halves. Every offset behind the input pair doubles when referred to the input. The untrimmed threshold's spread over 30 samples at tt grew from 17.0 mV (sigma, CI's run of 9af7761) to 30.5 mV, the trim ran out of range at ss_hot, and the residual offset reached 15.9 mV there. With the trim pair widened from 1.26 to 2 um the codes stayed within range (-24 to +24 at ss_hot), but the part that calibration can't see doubled too: the worst residual was 9.1 mV at ss_hot and 12.1 mV at ss_cold, against the 10 mV row.

The slice pair is now half the input pair (2.5 um, with a 0.7 um switch and a 0.42 um neutraliser), and the 2 um trim pair stays. At ss_cold the worst residual is then 6.9 mV with trim codes from -13 to +16. The DAC's divider was lengthened so that the gate difference reaches about +-300 mV, which the half-size pair needs for +-150 mV. The price is linearity: a half-size pair's shift follows the gate difference less closely than a full-size pair's does (the block document has the steps across the code).

## Memory of the last decision

The slice pair adds drain capacitance and current to the x nodes, and the latch keeps more of its last decision. At trim +0 with the slice gates at `vcm`, the threshold after a zero minus after a one was -1.76 mV at ss_cold and -0.90 mV at ss_hot with the full-size pair (0.12 mV and -0.51 mV without a slice pair), and -0.90 mV at both with the half-size pair. A 1.5 um equaliser brought ss_cold to +0.59 mV but ss_hot to +3.1 mV, and 0.84 um precharge devices gave +0.47 mV and -1.29 mV, so neither was kept.

The model fit searched each threshold with its first decision at the input under test. With this memory its thresholds at +0 and -0 came out in the wrong order at ss_cold (-0.81 mV and +0.94 mV), which the lane's interpolation rejects. The fit now takes each threshold as the mean of a search after a one and one after a zero, each first decision 50 mV from the input under test.
