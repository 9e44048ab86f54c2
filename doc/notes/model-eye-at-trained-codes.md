# The model's eye at the trained codes misses at ss_hot

## What was found

At the registers' reset codes (CTLE 8, VGA 0) the model's eye height stayed within 18.9% of the
transistors' at every corner. With the codes that training finds, ss_hot trains to CTLE 1 and
VGA 0, the highest-gain pair, and the model's eye is 858.0 mV against 621.3 mV on the transistors,
an error of 38.1% against the row's 20%. The other corners stay inside the row: tt 16.5% (CTLE 2),
ss_cold 9.8% (CTLE 12), ff_cold 4.3% (CTLE 2) and ff_hot 6.6% (CTLE 12). All figures come from
`signoff sim signoff/piro.toml lane --corner C` at 1bc1de9, schematic, 127 bits a corner.

## Cause

The model compressed its linear sum with V tanh(x / V), with one V for every code, taken from the
DC transfer of the VGA chain at VGA code 7 (1.10 V at ss_hot). Every corner trains to VGA code 0,
where the load devices that the code switches in clamp the swing much earlier: the same DC sweep
gives about 0.5 V there. At 100 uA peak to peak and about 80 dBohm the linear swing at the
slicers is near 1 V, so the model's eye kept growing where the transistors' levels sit near
+-0.4 V (the ones between 346 mV and about 420 mV, the zeros between -276 mV and about -360 mV
at the data slicers' instants).

## Fix, and what is left

The output limit is now fitted at every VGA code and the model applies the one of its current
code (3a99114). The codes don't change with it: the simulator's lane mode, run on the model
bench's fits at each corner's own point, trains to the same CTLE, VGA, data and edge codes as
the lane runs above, and the model's eye at those codes becomes 641.9 mV at tt (8.1%),
754.2 mV at ss_hot (21.4%), 303.3 mV at ss_cold (8.7%), 404.4 mV at ff_cold (1.8%) and
182.7 mV at ff_hot (5.8%). At the stretch points it is 383.0 mV at 50 uA (5.5%) and 351.1 mV at
3.2 Gb/s (4.7%).

ss_hot still misses by 1.4 points. Two causes remain. The DC transfer at code 0 is not symmetric
(about -0.46 V and +0.61 V at the ends of the sweep), which a symmetric tanh fits with 11% misfit.
And the model samples 21 ps later than the transistors at the same data code (39.6 ps against
60.9 ps before the transistor eye centre). Rerun in the eye mode two codes (25 ps) earlier, the
model's eye is 706.7 mV, 13.7% from the transistors, so the clock-path or data-path delay at
ss_hot is the larger part.
The large-signal delay of the chain under overdrive, which the small-signal fits don't see, is the
likely source. The training also settles on the code with the most compression, and the TIA
sized for noise will make low boost codes cost timing margin.

This is the second recorded attempt at the row.

## With the TIA sized for noise

After the TIA was sized for noise, drawn and extracted, and training's tie went to the larger
CTLE code, every corner trains to a high boost code (CTLE 9 to 15) and the model's eye
overstates the transistors' again at 100 uA peak to peak: 29.8% at tt (CTLE 15 / VGA 2),
37.4% at ss_hot (13 / 0) and 21.8% at ff_hot (9 / 1), while ss_cold (15 / 0) stays at 13.9%
(`signoff sim signoff/piro.toml lane --corner C` at 7b6a89e, extracted TIA, other blocks
schematic, 127 bits a corner). At 50 uA the same code range agrees within 4.1% at tt, so the
linear sections hold and the miss is again in compression. At these codes the CTLE passes the
TIA's swing at high frequency with little loss, so the first VGA stage, not the last, limits
first, and a limit fitted from the chain's DC transfer and applied after the whole linear
response does not see that. The next attempt is to fit the compression from a large-signal
transient of the chain at the bit rate at the trained codes, or to place the limit after the
first VGA stage's section in the model.
