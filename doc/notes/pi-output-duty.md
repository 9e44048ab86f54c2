# Late out_n on the single-core interpolator

The first interpolator had one core. Its mixing node went through a restoring inverter and a splitter (an inverter path and a pass-gate path with weak cross-coupled keepers), and out_n was the complement of out_p. The rising edge of out_n therefore came from the falling edges of the phases, through the other transition of every slow node and inverter. The rise and fall delays of the chain differ, so out_p ran at 50% duty at tt and 57% at ss_cold, and out_n rose 15 ps late at tt and 125 ps late at ss_cold, against half a period after out_p. At ss_cold that puts clk_d2 a third of a UI off its slot. Sizing the chain for 50% at tt did not hold at ss_cold.

The interpolator now has two equal cores on the same selects and weights. Core p takes ph_k and drives out_p, core n takes ph_(k+4) and drives out_n, and every consumer (slicers, retimers, divider) uses rising edges only. out_n rises half a period after out_p by construction, within 0.1 ps at tt and 2.5 ps at ss_cold over all 128 codes in the schematic, while the duty cycle of each output is left free (47% at tt). The second core costs about 0.25 mW per interpolator at tt.

The late out_n was seen in the pi_linearity deck of that time (figure `pi_outn_late_ps`, the rise of out_n after the rise of out_p, minus half a period, at code 0) with codes 0 to 124 in steps of 4, run in ngspice with the kit's ss corner files at 1.71 V and -40 C, and with the tt files for the 15 ps figure. The figures for the two-core interpolator are `pi_skew_pn_max_ps` from `signoff sim signoff/piro.toml pi_linearity --corner tt` and `--corner ss_cold`.
