* vga_stage: inverter gain stage with a switched active-inductor load
.subckt vga_stage in out code2 code1 code0 code_b2 code_b1 code_b0 vdd vss

* input inverter
XMP1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06 ; 2x the n device, keeps the chain trip point
XMN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06 ; 14x unit, about 6 GHz at ss_cold into the next stage

* active-inductor load
XRG load_gate out vss sky130_fd_pr__res_high_po_1p41 l=1 ; about 500 ohm, 0.3 dB of peaking at code 4
XMP2 out load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16 ; 2x the n device
XMN2 out load_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 nf=2 ad=1.305 as=1.305 pd=10.16 ps=10.16 ; 4.5x unit, the load left at code 7
XMP32 out load_gate src_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 nf=2 ad=1.624 as=1.624 pd=12.36 ps=12.36 ; 2x the n device
XMN32 out load_gate src_n2 vss sky130_fd_pr__nfet_01v8_lvt w=2.8 l=0.15 nf=2 ad=0.812 as=0.812 pd=6.76 ps=6.76 ; 4x the 0.7 unit load step
XMN32S src_n2 code_b2 vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 nf=4 ad=2.436 as=2.436 pd=19.12 ps=19.12 ; switch, 3x the device it feeds
XMP32S src_p2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 nf=4 ad=7.308 as=7.308 pd=52.72 ps=52.72 ; switch, 4.5x the device it feeds for the weaker holes
XMP31 out load_gate src_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.8 l=0.35 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; 2x the n device
XMN31 out load_gate src_n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; 2x the 0.7 unit load step
XMN31S src_n1 code_b1 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=2 ad=1.218 as=1.218 pd=9.56 ps=9.56 ; switch, 3x the device it feeds
XMP31S src_p1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 nf=2 ad=3.654 as=3.654 pd=26.36 ps=26.36 ; switch, 4.5x the device it feeds for the weaker holes
XMP30 out load_gate src_p0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 ; 2x the n device
XMN30 out load_gate src_n0 vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 ; 1x the 0.7 unit load step
XMN30S src_n0 code_b0 vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; switch, 3x the device it feeds
XMP30S src_p0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=6.3 l=0.15 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 ; switch, 4.5x the device it feeds for the weaker holes

* wire loads
cw_out out vss 8f ; wire to the next stage, about 40 um
.ends vga_stage
