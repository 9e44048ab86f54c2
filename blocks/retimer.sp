* retimer: TSPC flip-flop from a slicer output onto the retiming clock
.subckt retimer d clk q vdd vss

XMFp1d f_p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, matches the n pull-down
XMFp1c f_first clk f_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; next to the node, so a late d can't share charge onto it
XMFn1d f_first d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMFp2c f_second clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge within half a cycle at ss_cold
XMFn2d f_second f_first f_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMFn2c f_n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMFp3 f_third f_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the output stage
XMFn3d f_third f_second f_n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMFn3c f_n3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMFop q f_third vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x, drives the wire to the next block
XMFon q f_third vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, drives the wire to the next block

* wire loads
cw_d d vss 5f ; wire, about 50 um from the slicer
cw_q q vss 5f ; wire, about 50 um to the demultiplexer
.ends retimer
