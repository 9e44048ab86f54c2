* clk_buf: interpolator-to-slicer clock buffer

.subckt clk_buf in out vdd vss

* input stage
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; fan-out of about four into the output stage
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 nf=1 ad=1.276 as=1.276 pd=9.38 ps=9.38 ; 2.2x N

* output stage
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; 150 fF retimer tree with edges near 100 ps, margin for more
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=17.6 l=0.15 nf=4 ad=5.104 as=5.104 pd=37.52 ps=37.52 ; 2.2x N

cw_mid mid vss 1f ; wire, about 5 um

.ends clk_buf
