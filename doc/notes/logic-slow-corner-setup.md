# Logic setup at the slow library corner

The logic misses 6.4 ns on `clk` at ss_100C_1v60. The pre-placement estimate (`make rtl-timing`, 5% late derate, ideal clocks, no wires) gave -5.04 ns and 535 failing endpoints at revision 66afd5f, and -3.35 ns and 559 endpoints after the changes described in the Timing section of the logic document. With the flow's full-adder cells mapped in (`RTL_ADDER_CELLS=1`), the same two revisions give -11.95 ns and -12.83 ns. Hold at ff_n40C_1v95 and `pclk` meet in every run.

The cause is the mapping more than the logic depth. The ABC speed script recovers area on every path that is faster than the slowest one, and adders recovered that way become ripple chains of maj3 cells at about 0.7 ns a bit at the slow corner. A 19-bit register-to-register add maps to about 4 ns alone and to 15 ns in a netlist that also holds a multiplier. In this logic the twelve slowest register groups at tt all lie between 4.35 and 5.00 ns before repair, and a change to one cone moves the others. Variants that also shortened the vote's sum, the trim score's carry or the sequencer's prescaler gave -3.61, -4.58, -4.76 and -4.95 ns instead of -3.24 ns, so they were left out, and turning one loop into a generate block without changing its logic moved -3.24 ns to -3.35 ns.

The full-adder cells make it worse: `extract_fa` turns every sum into a chain of `fa` cells, whose carry takes about 0.8 ns a bit at the slow corner, and ABC cannot rework them.

What was done keeps every output the same in every cycle, which a side-by-side run of the old and new logic in the smoke test confirmed, and the logic bench and the model bench at tt and ss_hot gave the same figures as before. Synthesising against ss_100C_1v60 instead of tt gave -3.28 ns, so the library used at synthesis does not explain it. What remains is listed in the Timing section: sums of about six bits a cycle with registered carries in the word-rate blocks, and for the phase loop either half a word more latency or a mapping that keeps its adders fast.

## Second attempt

The second attempt splits the word-rate sums instead of reworking single cycles. Everything that acts once a word (the filter, the lock detector, the offset calibration's search and background trim, and the checker) now loads in one of the word's two cycles, and the flow times the paths between those registers over two cycles (`flow/word_rate.sdc`). The proportional path stays short: the filter's integer phase sees only 7-bit sums, and the integral reaches it through the fraction's carry a word later. The flow no longer maps adders to full-adder cells (`ADDER_MAP_FILE` empty). The loop's latency grows from 2 to 3 words, so the dither limit is 7 Kp steps.

The ABC speed script still maps every path against the slowest one, and it does not know the two-cycle paths, so each split moved the worst path to the next block. `make rtl-timing` gave -2.18 ns with the sequencer's time-out compare worst, then -2.90 ns when the compare became a decrement from a multiplexer (ABC shared one ripple decrement behind the load), -0.64 ns at the vote once the time-out was fixed, -0.52 ns at the edge walker's 7-bit distance once the vote was split, -2.03 ns when ABC turned the time-out's 25-bit decrement into an OR ripple, and +0.18 ns once that count was split in two halves with a registered borrow. After the state was cut back (80335ba) the estimate is +0.03 ns with no failing endpoint.

The routed result is in the flow's document and in the note on the slow corner's setup after placement.

## Routed result of the second attempt

The logic with the probe offset and the loop filter's hold after a probe, routed on the 30% core with
both repair steps on (the flow bench in the run of `.ci/run` on a clean clone of 432c571), has 0
route violations and 0 antenna nets. It meets hold at both corners (+0.29 ns slow, +0.13 ns fast) and
setup at the fast corner (+2.03 ns), and misses setup at the slow corner by 2.02 ns. The worst
endpoint is bit 13 of the loop filter's integral. That register kept its synthesis name (`_16900_`)
instead of taking the name of the integral, so the pattern `loop_filter.integral*` in
`flow/word_rate.sdc` does not find it, and its paths are timed over one cycle. The integral's running
mean follows it (-0.72 to -0.06 ns), because its paths start at that register, so they are timed from
outside the group. The fix is to select the word-rate registers by a property that synthesis can't
rename, for example the nets they drive, and then to rerun the flow.

## Groups completed

With the word-rate groups finding a register by the net it drives as well (see the note on the
word-rate register names), the flow bench at e4c1192 (`NUM_CORES=3 signoff sim
signoff/piro.toml flow --corner tt`, routed, OpenRCX wires) meets setup at ss_100C_1v60 by
+0.11 ns, with 0 route violations and 0 antenna nets and every other flow row met. The closest
endpoints are the analog control outputs (`eweight_b[7]` first), whose 3.2 ns include the clock
tree's insertion delay.
