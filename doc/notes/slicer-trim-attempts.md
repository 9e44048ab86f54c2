# Slicer offset trims that did not work

The slicer's trim is now a small trim pair on the clocked tail whose gates come from two R-2R ladders (see the slicer's block document). Four other trims were tried first. This note keeps their runs and the reason each was dropped.

All runs below come from the schematic. They used the threshold bisection of the slicer_trim bench (first edge at +50 mV or -50 mV, the second decision searched to about 0.1 mV) run with `ngspice -b` on a copy of that deck, with the model header that `signoff sim signoff/piro.toml slicer_trim --corner tt` and `--corner ss_cold` write, and with the variant in place of the trim of `blocks/slicer.sp`. In the single-device runs the trim pins were driven straight from sources, and "code 16" only means that trim4 is high.

## Devices hung on xp and xn

The original bank put binary-weighted low-Vt devices with their gates on vcm on xp and xn, with a bit switch and a sign switch in series to the tail. It moved the threshold by -1.3 mV and +1.0 mV at the ends of the code at tt and was not monotonic (block document, earlier table).

Single devices on xn show why. A device on an x node acts in two ways with opposite signs. Its capacitance slows that node, which moves the threshold down, and its conduction to the tail speeds the node up, which moves it up. Which one wins depends on length, gate drive and corner:

| Device on xn (gate, to tail) | Threshold shift, tt | Threshold shift, ss_cold |
|---|---|---|
| nfet_01v8_lvt 0.42/1, gate switched 0 to vdd | +91 mV | not run |
| nfet_01v8 0.42/1, gate switched 0 to vdd | +64 mV | not run |
| nfet_01v8_lvt 0.42/4, gate switched 0 to vdd | -21 mV | +18 mV |
| nfet_01v8_lvt 0.42/1, gate on vcm, series switch to the tail | -3.8 mV | not run |
| junction of one off 0.42 um device | about -4.7 mV | not run |

A binary bank built from such devices can't be made monotonic over corners, so the x nodes were left to devices that are always present on both sides.

## MOS capacitors on dp and dn

An nfet of 0.42/0.5 um with its gate on dp and its source and drain on a trim bit (inverted channel while the bit is low) moved the threshold by 3.2 mV at tt and 0.5 mV at ss_cold. The d nodes are already far from the decision when they carry that charge, so a bank for +-62 mV would need well over 100 fF.

## MOS capacitors on xp and xn

Low-Vt nfets with their gates on xp or xn and their sources and drains on active-low enables were tried next, with binary lengths (0.12 um a step over a 0.15 um partner on the other side, so that the overlap capacitance cancels) and a 1 um equalizer between xp and xn. The capacitor is always connected, so it holds no charge of its own. One device of 0.42/0.5 um moved the threshold by 12.3 mV at tt and 6.3 mV at ss_cold, but the bank compressed and the extra capacitance on the x nodes brought back a memory of the last decision:

| Figure | tt | ss_cold |
|---|---|---|
| threshold at +31 minus at 0, mean of after a one and after a zero | 33.9 mV | 15.9 mV |
| threshold at +16 minus at 0, same mean | 18.2 mV | 8.9 mV |
| threshold after a zero minus after a one, code 0 | -2.0 mV | -5.7 mV |
| threshold after a zero minus after a one, code +31 | 0 mV | -12.5 mV |

The step at ss_cold (0.5 mV) is a quarter of the target, and the memory is far outside +-1 mV.

## Poly resistor from xn to the tail

A 50 kohm res_high_po with a minimum nfet switch on its tail end moved the threshold by 68 mV at tt and 79 mV at ss_cold. That is the most even lever over corners of all the candidates, but a 2 mV step would need a resistor of about 2 Mohm (about 2 mm of 0.35 um poly) for bit 0, so it was not built.

## Memory from the x precharge

Without a trim the nfet precharge of xp and xn left a memory of 4.4 mV at ss_cold (block document, earlier table). A 0.42 um low-Vt equalizer between xp and xn, gated by the inverted clock, cut it to 0.7 mV with no trim in place. With the trim pair added, the 0.42 um equalizer left 2.1 mV at ss_cold at code 0, and a 1 um one left 0.6 mV, which is the size kept.

## Calibration switches

With the trim pair in place, the mismatch bench (`signoff sim signoff/piro.toml slicer --corner tt --samples 5`) showed that the code found with cal high did not centre the live threshold. The shunt and series gates were varied, each at tt over five samples:

| Shunt gates | Series gates | Worst residual | Input capacitance after a decision |
|---|---|---|---|
| 0.42 um nfet and pfet | 0.84 um | 14.9 mV | 10.7 fF |
| 1.68 um nfet and pfet | 0.84 um | 8.4 mV | 11.9 fF |
| 1.68 um nfet and pfet | 1.26 um | 7.6 mV | 13.9 fF |
| 2 um nfet only | 0.84 um | 12.9 mV | 11.4 fF |

The second row is kept. The last row changes the device count, so its samples are not the same as those of the others. A 1 um transmission gate between gp and gn, closed while cal is high, was also tried on one sample outside signoff (a direct ngspice run of the bench's deck) and helped less than the wider shunts.

## Calibration switches, second attempt: kickback through mismatched switches

### Where the residual came from

The full row at the design above missed at three corners. We split each corner's 30 residuals into their mean, which is the same in every sample and so points at the cal path itself, and their spread. The figures come from the signed `trimmed_offset_mv` in the 30 run logs of `signoff sim signoff/piro.toml slicer --corner CORNER --samples 30` on the schematic of revision 83b1dc2:

| Corner | Mean (mV) | Standard deviation (mV) | Worst residual (mV) |
|---|---|---|---|
| tt | -1.20 | 5.42 | 10.6 |
| ss_hot | -1.02 | 6.39 | 14.6 |
| ss_cold | -0.68 | 6.82 | 13.9 |
| ff_cold | -0.62 | 4.16 | 8.4 |
| ff_hot | -0.72 | 4.16 | 7.6 |

The mean is small at every corner, so the error was random. The same samples were the worst at every corner (for example samples 8, 22, 25 and 30), and the residual did not follow the untrimmed offset, so the trim step and the search were not the cause.

To find the devices, we reran single samples of the bench's deck with ngspice directly, with the header that signoff writes and the same seeds, and switched off the mismatch of chosen devices by giving them `mult=1e8`. In the kit's models `mult` enters only the mismatch term, and every device still draws its random number, so the other devices keep their values. Worst of the eight worst samples at tt:

| Devices without mismatch | Worst residual (mV) |
|---|---|
| none | 10.6 |
| shunt gates | 9.6 |
| series gates | 10.1 |
| shunt and series gates | 5.4 |

Without their mismatch the series gates moved the untrimmed threshold itself by up to 8 mV (sample 7, -8.5 mV to -0.5 mV), and the shunt gates moved the code found with cal high. The two sets of devices each add a random offset of their own, one seen only in operation and one seen only during calibration, and the trim can't learn the first with cal high.

The mechanism shows in a transient at tt without mismatch. When clk rises, the tail falls and the input pair draws about 120 mV of common mode out of gp and gn (90 mV with cal high), and the gates are still 26 mV low 130 ps after the clock's mid-point, while the latch decides. That current flows through the series gate in operation and through the shunt gate during calibration, and a Vt difference between the two sides turns it into a differential error. The pfets of the transmission gates don't help, because at the input common mode they are nearly off (on-resistance for 1 um of width at 10 mV across):

| Corner, common mode | nfet_01v8_lvt | pfet_01v8 |
|---|---|---|
| tt, 0.85 V | 3.1 kohm | 112 kohm |
| ss_hot, 0.85 V | 9.1 kohm | 43 kohm |
| ss_cold, 0.79 V | 6.2 kohm | 14.8 Mohm |

### Sizing alone

With the pfets dropped and their width given to the nfets, we measured how far 30 mV on the gate of the p-side series nfet moves the threshold at ss_hot (a source in series with its gate, bisection to 0.04 mV, no mismatch, shunt nfets of 3.36 um in all but the first row):

| Series switch | Threshold shift (mV) |
|---|---|
| 0.84 um nfet and 0.84 um pfet (design above) | -4.1 |
| 0.84 um nfet | -3.7 |
| 1.68 um nfet | -6.6 |
| 2.1 um nfet, two fingers | -7.8 |
| 4.2 um nfet, two fingers | -5.8 |

A wider switch has a smaller Vt spread but passes more of the kick, so widening barely helped. Over 30 samples at ss_hot (ngspice directly, with different draws from signoff's because the device count changed), 1.68 um series and 3.36 um shunt nfets gave a standard deviation of 4.5 mV and a worst residual of 11.9 mV, and 2.1 um series nfets gave 4.5 mV and 10.9 mV. The 4.2 um switch raised the input capacitance in the reset phase to 13.2 fF, so width could not fix it within the capacitance the lane was designed for.

### Fix at the cause

The kick is removed where it starts. An nfet with its gate on gp and its source and drain on clk gives gp back about the same charge on the same clock edge (and likewise on gn). With 2.1 um series gates, an ideal capacitor from clk to each gate first showed that the idea works (at ss_hot the shift below was -7.8 mV without it, -2.4 mV with 0.4 fF, -0.1 mV with 0.6 fF and +2.1 mV with 0.8 fF), and the 0.84 um low-Vt nfet kept in the schematic does the same. With the sizes kept (below) the gates are 8 mV low 130 ps after the clock's mid-point at tt in operation, against 26 mV before, and 7 mV low with cal high. Shift of the threshold for 30 mV on the p-side series gate, series and shunt nfets of 1.68 um:

| Corner | Without neutraliser (mV) | With the 0.84 um neutraliser (mV) |
|---|---|---|
| tt | -5.7 | -1.9 |
| ss_hot | -8.3 | -0.4 |
| ss_cold | not run | -0.4 |
| ff_hot | not run | -2.1 |

The ss_cold and ff_hot figures were taken with the bridge resistor of the design above, which does not enter this measurement.

Because the gates no longer sag while the latch decides, the input pair is stronger against the trim pair, and the trim step fell from about 1.3 mV to about 0.9 mV at ss_hot (estimated from the codes and residuals of 30 samples). One ss_hot sample then ran out of range at +31. The bridge resistor between the ladder outputs was raised from 6.5 um (about 7 kohm) to 12 um (about 12 kohm), which brought the step at ss_hot back to about 1.6 mV.

The schematic kept has these changes:

| Device | Design above | Second attempt |
|---|---|---|
| Series gates | 0.84 um nfet_01v8_lvt and 0.84 um pfet_01v8 | 1.4 um nfet_01v8_lvt, two fingers, in_p or in_n on the shared strip (1.68 um in the first runs below) |
| Shunt gates | 1.68 um nfet_01v8_lvt and 1.68 um pfet_01v8 | 1.68 um nfet_01v8_lvt, two fingers, gp or gn on the shared strip |
| Kickback neutralisers | none | 0.84 um nfet_01v8_lvt, gate on gp or gn, source and drain on clk |
| Bridge resistor | l = 6.5 um | l = 12 um |

The shunt gates now have about the on-resistance of the series gates, so the latch inputs see about the same source during calibration as in operation. With the neutralisers the gates of the present design sag about as far with cal high as in operation (72 mV with cal high and 81 mV in operation, 30 ps after the clock's mid-point at tt), against 78 mV and 118 mV before.

### Runs of the row

The first full runs had 1.68 um series gates (`signoff sim signoff/piro.toml slicer --corner CORNER --samples 30 -j 2`, schematic, revision 66afd5f with this change in the working tree). They met the row at every corner:

| Corner | Mean (mV) | Standard deviation (mV) | Worst residual (mV) |
|---|---|---|---|
| tt | -0.88 | 1.87 | 5.1 |
| ss_hot | -0.21 | 1.32 | 2.1 |
| ss_cold | -0.45 | 1.73 | 3.4 |
| ff_cold | -1.08 | 2.40 | 6.4 |
| ff_hot | -0.50 | 2.00 | 4.1 |

The same design raised the input capacitance at ss_cold (bench slicer_cin) from 7.7 fF to 8.6 fF in the reset phase and from 9.6 fF to 11.1 fF after a decision, which is more than the 10% the lane's eye was designed around. The series gates went down to 1.4 um, which leaves the input capacitance within 10% of its former value at tt and ss_cold. With them, 30 mV on the p-side series gate moves the threshold by -1.5 mV at tt, +0.1 mV at ss_hot, +0.2 mV at ss_cold and -1.9 mV at ff_hot. Without the neutralisers the same switches give -5.7 mV at tt and -8.2 mV at ss_hot.

The row with 1.4 um series gates, on the schematic of a6c7e37 (`signoff sim signoff/piro.toml slicer --corner CORNER --samples 30 -j 2`, 30 samples at each corner):

| Corner | Mean (mV) | Standard deviation (mV) | Worst residual (mV) | Worst before (mV) |
|---|---|---|---|---|
| tt | -0.78 | 1.65 | 3.9 | 10.6 |
| ss_hot | -0.06 | 1.09 | 2.1 | 14.6 |
| ss_cold | -0.33 | 1.56 | 3.4 | 13.9 |
| ff_cold | -1.04 | 2.25 | 5.6 | 8.4 |
| ff_hot | -0.38 | 1.79 | 3.6 | 7.6 |

The other slicer benches, same schematic, `signoff sim signoff/piro.toml BENCH --corner CORNER -j 2`, against revision 83b1dc2:

| Figure | tt | ss_cold | tt before | ss_cold before |
|---|---|---|---|---|
| input capacitance, reset phase (fF) | 8.0 | 8.0 | 8.6 | 7.7 |
| input capacitance, after a decision (fF) | 11.0 | 10.4 | 11.9 | 9.6 |
| input capacitance, cal high (fF) | 0.63 | 0.66 | 0.96 | 1.02 |
| decision, q rising, 10 mV (ps) | 215 | 322 | 223 | 359 |
| decision, q falling, 10 mV (ps) | 164 | 250 | 172 | 287 |
| supply power (uW) | 139 | 115 | 140 | 117 |
| trim step, mean (mV) | 2.23 | 2.49 | 1.81 | 2.86 |
| after a zero minus after a one, code +0 (mV) | -0.16 | -0.63 | -0.16 | -0.31 |
| review R5, code with live data and held still | -0, -0 | -0, -0 | -0, -0 | -0, -0 |
| review R5, threshold shift from live data (mV) | 0 | 0 | 0 | 0 |

The input capacitance with cal high fell by a third, which only helps the VGA while a slicer calibrates. We kept the two live figures, reset phase and after a decision, within 10% of their former values at tt and ss_cold and let this one fall. At the other corners the deck of slicer_cin was run only with ngspice directly: the reset-phase figure moved by -4.6% at ss_hot, -4.2% at ff_cold and -9.5% at ff_hot, and the figure after a decision by +3.0%, -6.9% and -10.3%. The decision is 8 ps faster at tt and 37 ps faster at ss_cold for a 10 mV input, because the gates no longer sag while the pair integrates. The trim bench and the block document have the rest of the figures.

The deck runs one mismatch sample at a time, so it can't print the mean and spread of a corner. They were taken from the signed `trimmed_offset_mv` of the 30 logs. The single-sample diagnostic runs above were made with private copies of the deck and are not part of the project.
