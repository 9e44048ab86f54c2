* ctle: one half of the CTLE, main inverter minus a tuned low-pass path
.subckt ctle in out code3 code2 code1 code0 code_b3 code_b2 code_b1 code_b0 vdd vss

* input attenuator
* The TIA swings about 0.75 V on the signal half alone, enough to turn off one device of each
* inverter below at the ends of the swing. The divider takes it down by about 7 dB, and its tap
* returns to a self-biased inverter, so it idles at the trip point and draws no current from the TIA.
XRS in gate vss sky130_fd_pr__res_high_po_0p69 l=5.2 ; about 3 kohm, sets the division with XRSH
XCS in gate sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35 ; about 113 fF, flat tap at ff_hot with the gates' Miller part, slow corners rise about 1.3 dB by 2.5 GHz
XRSH gate mid vss sky130_fd_pr__res_high_po_0p69 l=3 ; about 1.9 kohm, tap at about 0.44 of the TIA swing
XMP7 mid mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; 2x the n device
XMN7 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; 4x unit, a few hundred ohm, small beside XRSH

* main inverter
XMP1 out gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48 ; 2x the n device, keeps the chain trip point
XMN1 out gate vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48 ; 12x unit, about +6 dB above the zero into one VGA stage

* active-inductor load
XMP2 out load_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; 2x the n device
XMN2 out load_gate vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16 ; 5x unit, with the main gm sets the high-frequency gain
XRG load_gate out vss sky130_fd_pr__res_high_po_0p35 l=2.8 ; about 3.7 kohm, peaking from about 2 GHz that wins back the bandwidth of the smaller boost

* low-pass copy of the input
* The time constant is XRLP against the gates of the tuned gm branch, with no switched capacitor,
* so the zero falls as the boost rises, by about 3.4x from code 0 to code 15. The corners move the
* zero against the TIA pole by up to 2x at one code, and the sweep lets every corner find codes
* on the pole while the top codes stay boosted beyond it at the slow corners.
XMP3 copy gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; 2x the n device
XMN3 copy gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; 8x unit, about 200 ohm of source resistance, small beside XRLP
XMP4 copy copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; 2x the n device
XMN4 copy copy vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; equal to XMN3, unity-gain copy
XRLP copy lp vss sky130_fd_pr__res_high_po_5p73 l=40 ; about 2.3 kohm, zero at 0.6 of the TIA pole at code 15 at tt, set in simulation with review_r10_ctle_zero

* tuned gm branch
XMP5 out lp src_p5 vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 nf=3 ad=3.712 as=3.712 pd=27.34 ps=27.34 ; 2x the n device
XMN5 out lp src_n5 vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 nf=3 ad=1.856 as=1.856 pd=14.54 ps=14.54 ; 6.4x unit, half the main gm at code 0 after its switches
XMN5S src_n5 vdd vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=10 ad=5.568 as=5.568 pd=44.2 ps=44.2 ; always on, matches the code switches
XMP5S src_p5 vss vdd vdd sky130_fd_pr__pfet_01v8 w=57.6 l=0.15 nf=10 ad=16.704 as=16.704 pd=121 ps=121 ; always on, matches the code switches
XMP63 out lp src_p3 vdd sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.35 nf=2 ad=1.9488 as=1.9488 pd=14.6 ps=14.6 ; 2x the n device
XMN63 out lp src_n3 vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.15 nf=2 ad=0.9744 as=0.9744 pd=7.88 ps=7.88 ; 8x the 0.42 unit code step
XMN63S src_n3 code3 vss vss sky130_fd_pr__nfet_01v8 w=10.08 l=0.15 nf=5 ad=2.9232 as=2.9232 pd=23.06 ps=23.06 ; switch, 3x the device it feeds
XMP63S src_p3 code_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=30.24 l=0.15 nf=5 ad=8.7696 as=8.7696 pd=63.38 ps=63.38 ; switch, 4.5x the device it feeds for the weaker holes
XMP62 out lp src_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; 2x the n device
XMN62 out lp src_n2 vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 4x the 0.42 unit code step
XMN62S src_n2 code2 vss vss sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 nf=3 ad=1.4616 as=1.4616 pd=11.82 ps=11.82 ; switch, 3x the device it feeds
XMP62S src_p2 code_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=15.12 l=0.15 nf=3 ad=4.3848 as=4.3848 pd=31.98 ps=31.98 ; switch, 4.5x the device it feeds for the weaker holes
XMP61 out lp src_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; 2x the n device
XMN61 out lp src_n1 vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the 0.42 unit code step
XMN61S src_n1 code1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=2 ad=0.7308 as=0.7308 pd=6.2 ps=6.2 ; switch, 3x the device it feeds
XMP61S src_p1 code_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 nf=2 ad=2.1924 as=2.1924 pd=16.28 ps=16.28 ; switch, 4.5x the device it feeds for the weaker holes
XMP60 out lp src_p0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2x the n device
XMN60 out lp src_n0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.42 unit step, the narrowest lvt device, keeps the top code's DC gain near -16.5 dB at ss_cold
XMN60S src_n0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; switch, 3x the device it feeds
XMP60S src_p0 code_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 ; switch, 4.5x the device it feeds for the weaker holes

* wire loads
cw_out out vss 8f ; wire to the VGA, about 40 um
cw_lp lp vss 4f ; wire, about 20 um
.ends ctle
