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
