* demux4: TSPC 1:4 demultiplexer in the retiming clock domain
.subckt demux4 d clk div2 div4 q3 q2 q1 q0 vdd vss

* load for one cycle in four, the one that ends as div4 falls
XMLpa load_b div2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as the inverter p
XMLpb load_b div4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same as the inverter p
XMLna load_b div2 l_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMLnb l_mid div4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMLBp load load_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x, drives four multiplexers
XMLBn load load_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, drives four multiplexers

* shift register
XMS0p1d s0_p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, matches the n pull-down
XMS0p1c s0_first clk s0_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; next to the node, so a late d can't share charge onto it
XMS0n1d s0_first d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS0p2c s0_second clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge within half a cycle at ss_cold
XMS0n2d s0_second s0_first s0_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMS0n2c s0_n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMS0p3 s0_third s0_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the output stage
XMS0n3d s0_third s0_second s0_n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMS0n3c s0_n3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMS0op s0 s0_third vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a centred trip point
XMS0on s0 s0_third vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS1p1d s1_p1 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, matches the n pull-down
XMS1p1c s1_first clk s1_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; next to the node, so a late d can't share charge onto it
XMS1n1d s1_first s0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS1p2c s1_second clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge within half a cycle at ss_cold
XMS1n2d s1_second s1_first s1_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMS1n2c s1_n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMS1p3 s1_third s1_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the output stage
XMS1n3d s1_third s1_second s1_n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMS1n3c s1_n3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMS1op s1 s1_third vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a centred trip point
XMS1on s1 s1_third vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS2p1d s2_p1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, matches the n pull-down
XMS2p1c s2_first clk s2_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; next to the node, so a late d can't share charge onto it
XMS2n1d s2_first s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMS2p2c s2_second clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge within half a cycle at ss_cold
XMS2n2d s2_second s2_first s2_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMS2n2c s2_n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMS2p3 s2_third s2_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the output stage
XMS2n3d s2_third s2_second s2_n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMS2n3c s2_n3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMS2op s2 s2_third vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a centred trip point
XMS2on s2 s2_third vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* output register
* q3 takes d directly, so the word is the three shifted bits and the current one.
* Each multiplexer inverts, and the port inverter puts the polarity back.

* q3 from d
XMM3pa1 m3_top load vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM3pa2 m3_top d vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM3pb1 m3 load_b m3_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM3pb2 m3 q3 m3_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM3na1 m3 load m3_na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMM3na2 m3_na d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMM3nb1 m3 load_b m3_nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMM3nb2 m3_nb q3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMQ3p1d q3_p1 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, matches the n pull-down
XMQ3p1c q3_first clk q3_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; next to the node, so a late d can't share charge onto it
XMQ3n1d q3_first m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMQ3p2c q3_second clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge within half a cycle at ss_cold
XMQ3n2d q3_second q3_first q3_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMQ3n2c q3_n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMQ3p3 q3_third q3_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the output stage
XMQ3n3d q3_third q3_second q3_n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMQ3n3c q3_n3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMQ3op q3_b q3_third vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a centred trip point
XMQ3on q3_b q3_third vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMP3p q3 q3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x, drives the wire to the logic
XMP3n q3 q3_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, drives the wire to the logic

* q2 from s0
XMM2pa1 m2_top load vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM2pa2 m2_top s0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM2pb1 m2 load_b m2_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM2pb2 m2 q2 m2_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM2na1 m2 load m2_na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMM2na2 m2_na s0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMM2nb1 m2 load_b m2_nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMM2nb2 m2_nb q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMQ2p1d q2_p1 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, matches the n pull-down
XMQ2p1c q2_first clk q2_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; next to the node, so a late d can't share charge onto it
XMQ2n1d q2_first m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMQ2p2c q2_second clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge within half a cycle at ss_cold
XMQ2n2d q2_second q2_first q2_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMQ2n2c q2_n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMQ2p3 q2_third q2_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the output stage
XMQ2n3d q2_third q2_second q2_n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMQ2n3c q2_n3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMQ2op q2_b q2_third vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a centred trip point
XMQ2on q2_b q2_third vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMP2p q2 q2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x, drives the wire to the logic
XMP2n q2 q2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, drives the wire to the logic

* q1 from s1
XMM1pa1 m1_top load vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM1pa2 m1_top s1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM1pb1 m1 load_b m1_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM1pb2 m1 q1 m1_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM1na1 m1 load m1_na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMM1na2 m1_na s1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMM1nb1 m1 load_b m1_nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMM1nb2 m1_nb q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMQ1p1d q1_p1 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, matches the n pull-down
XMQ1p1c q1_first clk q1_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; next to the node, so a late d can't share charge onto it
XMQ1n1d q1_first m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMQ1p2c q1_second clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge within half a cycle at ss_cold
XMQ1n2d q1_second q1_first q1_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMQ1n2c q1_n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMQ1p3 q1_third q1_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the output stage
XMQ1n3d q1_third q1_second q1_n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMQ1n3c q1_n3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMQ1op q1_b q1_third vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a centred trip point
XMQ1on q1_b q1_third vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMP1p q1 q1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x, drives the wire to the logic
XMP1n q1 q1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, drives the wire to the logic

* q0 from s2
XMM0pa1 m0_top load vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM0pa2 m0_top s2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM0pb1 m0 load_b m0_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM0pb2 m0 q0 m0_top vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; series pair, 2x the inverter p
XMM0na1 m0 load m0_na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMM0na2 m0_na s2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMM0nb1 m0 load_b m0_nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMM0nb2 m0_nb q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, 2x the inverter n
XMQ0p1d q0_p1 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; series pair, matches the n pull-down
XMQ0p1c q0_first clk q0_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; next to the node, so a late d can't share charge onto it
XMQ0n1d q0_first m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMQ0p2c q0_second clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; precharge within half a cycle at ss_cold
XMQ0n2d q0_second q0_first q0_n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMQ0n2c q0_n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; stronger than stage three, keeps the output glitch small
XMQ0p3 q0_third q0_second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pull-up of the output stage
XMQ0n3d q0_third q0_second q0_n3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMQ0n3c q0_n3 clk vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 ; weaker than stage two, so its glitch stays small
XMQ0op q0_b q0_third vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x n for a centred trip point
XMQ0on q0_b q0_third vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMP0p q0 q0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x, drives the wire to the logic
XMP0n q0 q0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x, drives the wire to the logic

* wire loads
cw_q3 q3 vss 15f ; wire, about 150 um to the logic
cw_q2 q2 vss 15f ; wire, about 150 um to the logic
cw_q1 q1 vss 15f ; wire, about 150 um to the logic
cw_q0 q0 vss 15f ; wire, about 150 um to the logic
cw_load load vss 2f ; wire, about 20 um
cw_load_b load_b vss 2f ; wire, about 20 um
.ends demux4
