# The word-rate constraints did not find the loop filter's phase

The first flow run of revision bed69b0 (`signoff sim signoff/piro.toml flow --corner tt --out build/signoff/logic_flow`) stopped in ORFS's synthesis step, where the SDC is read for the first time: `word_rate.sdc: no register matches loop_filter.phase*`. The pre-placement estimate had found the register under that name.

The filter's integer phase drives its `edge_target` output directly, and the flow's Yosys run named the register after the port (`loop_filter.edge_target[3]$_DFFE_PN0P_`), while the estimate's run kept the internal name. Both netlists come from the same RTL, and which wire name a register takes is up to the synthesis script.

An entry of a word-rate group may now list the names a register can take, and the phase's entry lists both. The check that stops the flow on an entry without a match stays, because a register that silently dropped out of its group would keep a single-cycle check and fail setup far from its cause. Checked by reading the flow's synthesized netlist of that run and the SDC in OpenROAD: 493 registers in the high group and 139 in the low one, and the next run passed synthesis.
