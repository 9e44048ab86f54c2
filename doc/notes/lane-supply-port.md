# Front end unpowered inside the lane

The first lane with the transistor front end and stand-ins for the other levels showed in_p and
in_n stuck together at 0.18 V, while the same front end carried the data in the data-path fit,
where it is instantiated at the top of the deck. The expanded netlist (`listing expand`) showed
every supply pin of the front end on a node named `{vdd}`.

Cause: the lane subcircuit has 161 ports, with vdd near the end. ngspice's parameter
substitution read that port as the global parameter vdd, which every deck defines for the
corner's supply, and so made a new, floating node of it. Levels with fewer ports were not
affected.

Fix: the lane subcircuit lists vdd and vss first. The run that showed it and the run after the
fix were both `PIRO_STANDINS="samplers clocking deserializer" make lane-dev` at tt.
