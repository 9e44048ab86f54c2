# TIA layout at the noise sizes

## What was found

After the TIA was sized for noise (XMP 104/0.35 um and XMN 52/0.15 um in 26 fingers, RF
16.5 um), `layout/tia.tcl` with 13-finger units stopped with "no supply strap lies over the
sinks". With one-finger units it drew a layout that passed DRC and LVS, but the extracted
TIA lost -15.32 dB at 1.25 GHz at tt (`signoff run signoff/tia.toml -j 1`), outside the
-13 to -11 dB of `tia_channel_loss`. The schematic with its estimated wire loads gives
-12.10 dB on the same bench. The extracted netlist had 23.4 fF from `in` to `out`, 42.2 fF
from `in` to vss, 25.2 fF from `in` to vdd and 12.4 fF from `in` to `dummy_in`.

## Causes

The sinks were placed at a fixed distance from the left end of the array, so with long
units no supply strap fell over them and their sources had no way to the rail.

Fifty-two one-finger columns ran every track of the rows and the channel over 100 um, and
gave every unit its own gate bars and strap. The coupling from `in` to `out` sits across RF
and is multiplied by the inverter's gain of about 4 at the input.

## Fix and figures

Each step below was run with `signoff run signoff/tia.toml -j 1` (the first with `--only`
left out, the others with `--only drc,lvs,pex,spec`), always DRC and LVS clean, loss at tt
on the extracted TIA.

| Step | in-out | in-vss | in-vdd | in-dummy_in | Loss |
|---|---|---|---|---|---|
| 13-finger units, sink pair astride a strap | 6.9 fF | 21.2 fF | 10.2 fF | 4.5 fF | -13.22 dB |
| p gates contacted on the channel side only | 5.6 fF | 21.0 fF | 6.5 fF | 4.4 fF | -13.04 dB |
| channel tracks 0.8 um apart, vss rail 1.2 um off the n row, signal tracks trimmed | 5.5 fF | 18.1 fF | 6.5 fF | 3.5 fF | -12.96 dB |
| drains without the generator's metal1 | 4.0 fF | 18.3 fF | 7.1 fF | 3.5 fF | -12.75 dB |
| sinks next to the risers, end units of two fingers | 4.0 fF | 15.3 fF | 7.1 fF | 2.3 fF | -12.69 dB |

Two attempts on the way failed. Contacting the n gates on the channel side only left every
other n gate floating (LVS) and their lone poly contacts under the metal1 minimum area
(DRC), because the generator puts the contacts of gates shorter than 0.185 um on alternate
sides. The n units keep contacts on both sides. Our own contacts under the source vias
then clashed with the generator's contacts on the source strips (mcon spacing), so they
are drawn on the drains only.

The drains without metal1 add an estimated 1 to 2 ohm in series with each device's drains
(local interconnect and one contact per strip), which the capacitance-only extraction does
not include. The block went from 2,191 um² to 1,140 um².
