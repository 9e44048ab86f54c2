# The model's eye at the trained codes misses by 38% at ss_hot

## What was found

At the registers' reset codes (CTLE 8, VGA 0) the model's eye height stayed within 18.9% of the
transistors' at every corner. With the codes that training finds, ss_hot trains to CTLE 1 and
VGA 0, the highest-gain pair, and the model's eye is 858.0 mV against 621.3 mV on the transistors,
an error of 38.1% against the row's 20%. The other corners stay inside the row: tt 16.5% (CTLE 2),
ss_cold 9.8% (CTLE 12), ff_cold 4.3% (CTLE 2) and ff_hot 6.6% (CTLE 12). All figures come from
`signoff sim signoff/piro.toml lane --corner C` at 1bc1de9, schematic, 127 bits a corner.

## Cause

The model compresses its linear sum with V tanh(x / V), where V is fitted from a DC transfer
sweep of the VGA chain (1.10 V at ss_hot). At 100 uA peak to peak and about 80 dBohm the linear
swing at the slicers is near 1 V, so the model's eye still grows with gain. The transistor chain
can't reach its DC limit within a bit at 2.5 Gb/s, and its levels sit near +-0.4 V: at the data
slicers' instants the ones lie between 346 mV and about 420 mV and the zeros between -276 mV and
about -360 mV. A memoryless limit fitted at DC doesn't see that.

The sampling instants add a little. The transistor lane samples 60.9 ps before its eye centre at
the trained data code, and the model 39.6 ps before it. Rerun in the simulator's eye mode at
data codes 105 to 115 on the same parameter file, the model's eye stays between 686 mV and
894 mV, so no sampling instant brings it within 20%.

## Fix

Not fixed yet. Two routes are open. The compression can be fitted from a large-signal transient
of the chain at the bit rate rather than from the DC sweep, so that V reflects the swing reached
within a bit. The training, which keeps the earlier code where every code leaves the eye open,
also settles on the code with the most compression, and the TIA sized for noise will make low
boost codes cost timing margin. The same code choice makes the bandwidth row miss at ss_hot
(see the note on the trained bandwidth at ss_hot).
