# The word-rate constraints did not find the loop filter's phase

The first flow run of revision bed69b0 (`signoff sim signoff/piro.toml flow --corner tt --out build/signoff/logic_flow`) stopped in ORFS's synthesis step, where the SDC is read for the first time: `word_rate.sdc: no register matches loop_filter.phase*`. The pre-placement estimate had found the register under that name.

The filter's integer phase drives its `edge_target` output directly, and the flow's Yosys run named the register after the port (`loop_filter.edge_target[3]$_DFFE_PN0P_`), while the estimate's run kept the internal name. Both netlists come from the same RTL, and which wire name a register takes is up to the synthesis script.

An entry of a word-rate group may now list the names a register can take, and the phase's entry lists both. The check that stops the flow on an entry without a match stays, because a register that silently dropped out of its group would keep a single-cycle check and fail setup far from its cause. Checked by reading the flow's synthesized netlist of that run and the SDC in OpenROAD: 493 registers in the high group and 139 in the low one, and the next run passed synthesis.

## A register with a generated name

The routed logic of CI's run of 432c571 missed setup at ss_100C_1v60 by 2.02 ns at bit 13 of the
loop filter's integral. Synthesis had folded that bit's enable into its D input, so the cell came
out as a plain `dfrtp` named `_16900_` instead of `loop_filter.integral[13]$_DFFE_PN0P_`, and the
pattern of its group did not find it. Bit 3 of the calibration's phase (`_16898_`) had dropped out
the same way. The entry still matched the other bits, so the check that stops the flow on an empty
entry could not see it.

Each pattern now also finds the registers whose output drives a net of that name, since the net
keeps the name of the wire it was written as. The integral's net is named after the top level's
wire (`integral[13]`), so its entry lists that name as well. Read with OpenROAD against the routed
netlist and parasitics of that run (`6_final.odb`, `6_final.spef`, ss_100C_1v60, 5% derate), the
new groups hold 326 and 139 registers, both generated names among them, and the worst setup slack
is +0.004 ns with no failing endpoint. The flow itself was then run again on the new constraints,
see the flow's document for its figures.
