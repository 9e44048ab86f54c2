* vga_stage: inverter gain stage with a switched active-inductor load
.subckt vga_stage in out code2 code1 code0 code_b2 code_b1 code_b0 vdd vss

* input inverter
XMP1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06 ; 2x the n device, keeps the chain trip point
XMN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06 ; 14x unit, about 6 GHz at ss_cold into the next stage

* active-inductor load
XRG load_gate out vss sky130_fd_pr__res_high_po_1p41 l=1 ; about 500 ohm, 0.3 dB of peaking at code 4
XMP2 out load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16 ; 2x the n device
XMN2 out load_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 nf=2 ad=1.305 as=1.305 pd=10.16 ps=10.16 ; 4.5x unit, the load left at code 7
XMP32 out load_gate src_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.2 l=0.35 nf=2 ad=2.088 as=2.088 pd=15.56 ps=15.56 ; 2x the n device
XMN32 out load_gate src_n2 vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 nf=2 ad=1.044 as=1.044 pd=8.36 ps=8.36 ; 4x the 0.9 unit load step
XMN32S src_n2 code_b2 vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=0.15 nf=5 ad=3.132 as=3.132 pd=24.5 ps=24.5 ; switch, 3x the device it feeds
XMP32S src_p2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=32.4 l=0.15 nf=5 ad=9.396 as=9.396 pd=67.7 ps=67.7 ; switch, 4.5x the device it feeds for the weaker holes
XMP31 out load_gate src_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.35 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78 ; 2x the n device
XMN31 out load_gate src_n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; 2x the 0.9 unit load step
XMN31S src_n1 code_b1 vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=0.15 nf=3 ad=1.566 as=1.566 pd=12.54 ps=12.54 ; switch, 3x the device it feeds
XMP31S src_p1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=16.2 l=0.15 nf=3 ad=4.698 as=4.698 pd=34.14 ps=34.14 ; switch, 4.5x the device it feeds for the weaker holes
XMP30 out load_gate src_p0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 ; 2x the n device
XMN30 out load_gate src_n0 vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38 ; 1x the 0.9 unit load step
XMN30S src_n0 code_b0 vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98 ; switch, 3x the device it feeds
XMP30S src_p0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=8.1 l=0.15 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 ; switch, 4.5x the device it feeds for the weaker holes

* wire loads
cw_out out vss 8f ; wire to the next stage, about 40 um
.ends vga_stage
