# DCOC loop of the wrong sign stopped the fit

With the DCOC amplifier's sense inputs swapped at its input pair
(tests/faults/dcoc_sense_swapped.patch), the model bench at tt stopped in the fit with
"the DCOC limit flag is raised at 70 uA, inside the sink's range", so it printed no
figure and the model rows could not see the fault. The front-end deck's DCOC sweeps
showed the same thing: five of the six had a gain of about 1 or less at every frequency.

The loop is then positive feedback, which has three operating points: the balance, where
the sink carries the average photocurrent, and one at each rail. ngspice reached a rail
from its gmin stepping at most codes, and at a rail the chain has no gain and the flag is
raised. Only one sweep (tracking, codes 8/0) found the balance.

A nodeset on the DCOC gate alone, at the balance of the open loop, was enough at 27 C
but not at -40 C and 1.71 V, where the sink-range deck still went through gmin stepping
to a rail. Nodesets on every node, taken at the reset codes in the tracking setting, then
held five of the six DCOC sweeps but not the fast one at codes 15/0.

The fit now sweeps the sink gate with the loop open (pad and TIA alone) and takes the gate
voltage at which the TIA output crosses its reference. It solves the front end with the
gate held there by a source, in both settings at each DCOC code pair, and writes every
node's voltage with `wrnodev`. Each DCOC sweep runs as a deck of its own from its own
balance, and the front-end and sink-range decks start from the balance at the reset
codes. With the patch applied, the fit's decks at -40 C and 1.71 V (schematic, run
outside the bench on the patched copy's netlist) then put all six sweeps at the balance,
each read as unstable from its phase, and gave a sink range of 16.7 to 156.4 uA.
