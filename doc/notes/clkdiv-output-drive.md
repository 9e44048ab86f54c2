# Slow divider outputs

The first divider gated each output with a NOR2 of the inverted count bit and rst, with 3 um pfets in series driving div2 and div4. Into the wire estimate and the eight demultiplexer inputs (about 50 fF) the rising edge of div4 took 360 ps from 10% to 90%, and the delay from the clock's rising edge to div4 was 409 ps at tt. That was most of the room that the demultiplexer's load gate, multiplexer and flip-flop setup have at 800 MHz at ss_cold.

The series pfets were the cause. Each output is now a NAND2 of the count bit and the reset gate, followed by an inverter with a 4 um pfet and a 2 um nfet, which still forces the output low as soon as rst rises. The delay from the clock to div4 dropped to 268 ps at tt and 356 ps at ss_cold.

Both figures come from the schematic, printed as clk_to_div4_ps_625 by `signoff sim signoff/piro.toml clkdiv_tran --corner tt` (and `--corner ss_cold` for the second).
