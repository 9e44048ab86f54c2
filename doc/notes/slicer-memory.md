# Slicer decisions that remembered the previous bit

## What failed

The threshold of the slicer moved with the previous decision. The threshold search of
`benches/slicer_trim.sp` gives the first clock edge a 50 mV input of either sign and
then searches the second decision. Three versions of the schematic failed it:

| Version | Threshold after a one | Threshold after a zero | Run |
|---|---|---|---|
| NAND SR latch driven straight from dp and dn | -2.0 mV | +2.2 mV | bisection at code 0, tt |
| xp and xn without any precharge | -30 mV | +30 mV | bisection at code 0, tt |
| trim devices with their drains on dp and dn | -9.3 mV (tt), -14.9 mV (ss_cold) | +9.3 mV (tt), +15.5 mV (ss_cold) | bisection at code 0 |

The runs were made with the deck of `benches/slicer_trim.sp` and the schematic of each
version in place of `blocks/slicer.sp`.

## Causes and fixes

The NAND gate's pull-up pfet had its gate on dp and its drain on q. While dp and dn
fall together at the start of a decision, the pfet on the side whose output sits at
zero starts to lift it, and its gate-drain capacitance holds that d node up. That
favours the previous decision. Inverters now sit between dp, dn and a NOR latch, so
both d nodes see the same load whatever the latch holds (0.2 mV left at tt).

Without a precharge device, xp and xn recharge through the cross-coupled nfets only
after dp and dn have risen, and the side that lost charges first. An nfet on each x
node, gated by an inverted clock, now sets both to about vdd - Vt every cycle (0.6 mV
left at tt). This is still faster at ss_cold than a pfet precharge to vdd (389 ps
against about 460 ps for a 10 mV decision).

Trim devices on dp and dn gave the widest and most even trim, but dp and dn then
carry enough extra junction and channel charge that the 0.42 um precharge pfets do
not restore them to the same state, and a wider precharge pfet (1 um) only halved the
memory (4.4 mV at tt) while slowing the decision. The trim now acts through a small
second pair on the clocked tail with static gates, which adds no node of its own
(see the slicer's block document and the note "Slicer offset trims that did not
work").

The nfet precharge of xp and xn still left 4.4 mV of memory at ss_cold with the old
trim bank in place. The nfets approach vdd - Vt slowly, so we think each x node kept
part of its level from the last decision. A low-Vt nfet between xp and xn, gated by
the inverted clock, now makes them equal during the reset phase. At 0.42 um it left
2.1 mV at ss_cold with the new trim pair, and at 1 um, the size kept, 0.6 mV.
