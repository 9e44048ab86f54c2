# Slicer benches at a common mode the lane never gives

The six slicer benches (`slicer`, `slicer_decision`, `slicer_trim`, `slicer_power`, `slicer_cin` and `review_r5_cal`) set the slicer's `vcm` and input common mode from the operating point of a self-biased standard-Vt inverter (nfet_01v8 and pfet_01v8, 1/2 um at L = 0.15 um). That was the chain's unit before the chain moved to the low-Vt pair (see the note on the chain's low-Vt flavour), and the benches kept it. Its trip point follows the standard Vt over corners, while the lane's `vcm` follows the low-Vt chain, so the slicer was judged 42 mV below the lane's common mode at ss_cold and 89 mV above it at ff_hot. The slicer's document (section "Common mode of the benches") has the values at every corner.

The benches now instantiate the block `cmfb`, the circuit that holds `vcm` for the slicers in the lane, with its two sides tied to one node, and take the common mode from its sense node. That node lies within 3.1 mV of the lane's `vcm` (bench `frontend_ac`) at every corner.

The two sides must be tied. Left apart, the CMFB's cross inverters cancel most of the diodes' differential conductance, and without the VGA outputs to hold them they pull the two sides apart on their own mismatch. An operating point of the block alone, run with ngspice directly on a private deck with the model headers that signoff writes, put the two sides up to 221 mV apart and the sense node 20 mV below the tied value (mismatch seed 5 at ss_cold).

With the lane's common mode the slicer decides about 25 ps sooner at ss_cold, the trim step is 1.7 mV at the slow corners and 3.1 to 3.2 mV at the fast ones, and the residual offset after trim stays within 5.9 mV at every corner against the 10 mV row. The slicer's document has the runs.
