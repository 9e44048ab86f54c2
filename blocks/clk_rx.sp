* clk_rx: bench clock phase receiver

.subckt clk_rx ck out vdd vss

* input inverter
XM1 mid ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; small load on the 50 ohm bench line
XM2 mid ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.85 l=0.15 nf=1 ad=0.5365 as=0.5365 pd=4.28 ps=4.28 ; 2.2x N, trip near mid-rail

* output driver
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 ; eight multiplexer inputs and wire, about 60 fF, in 100 ps
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 nf=2 ad=1.914 as=1.914 pd=14.36 ps=14.36 ; 2.2x N, equal rise and fall delay

cw_mid mid vss 1f ; wire, about 5 um
cw_out out vss 25f ; wire to four interpolators, about 150 um

.ends clk_rx
