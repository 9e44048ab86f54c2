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
XRG load_gate out vss sky130_fd_pr__res_high_po_0p35 l=1.4 ; about 2.4 kohm, mild peaking above 3 GHz

* low-pass copy of the input
XMP3 copy gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; 2x the n device
XMN3 copy gate vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; 8x unit, its source resistance sets most of the low-pass time constant
XMP4 copy copy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 ; 2x the n device
XMN4 copy copy vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; equal to XMN3, unity-gain copy
XRLP copy lp vss sky130_fd_pr__res_high_po_5p73 l=1.6 ; about 160 ohm, with the copy stage sets the time constant of the top codes

* switched low-pass capacitors
* Low codes switch in more capacitance, so the pole falls with the boost and the zero stays put.
* The steps are not binary: with the larger steps switched in, the smaller ones move the pole
* less, so each size was set in simulation to hold the zero on the TIA input pole at every code.
XC3 lp cap3 sky130_fd_pr__cap_mim_m3_1 w=17.82 l=17.82 ; about 645 fF
XMC3 cap3 code_b3 vss vss sky130_fd_pr__nfet_01v8 w=56 l=0.15 nf=14 ad=16.24 as=16.24 pd=120.12 ps=120.12 ; switch, width in proportion to its step
XC2 lp cap2 sky130_fd_pr__cap_mim_m3_1 w=12.21 l=12.21 ; about 305 fF
XMC2 cap2 code_b2 vss vss sky130_fd_pr__nfet_01v8 w=27.6 l=0.15 nf=6 ad=8.004 as=8.004 pd=58.68 ps=58.68 ; switch, width in proportion to its step
XC1 lp cap1 sky130_fd_pr__cap_mim_m3_1 w=7.89 l=7.89 ; about 129 fF
XMC1 cap1 code_b1 vss vss sky130_fd_pr__nfet_01v8 w=11.5 l=0.15 nf=2 ad=3.335 as=3.335 pd=24.16 ps=24.16 ; switch, width in proportion to its step
XC0 lp cap0 sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34 ; about 60 fF
XMC0 cap0 code_b0 vss vss sky130_fd_pr__nfet_01v8 w=5.29 l=0.15 nf=2 ad=1.534 as=1.534 pd=11.74 ps=11.74 ; switch, width in proportion to its step

* tuned gm branch
XMP5 out lp src_p5 vdd sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 nf=3 ad=3.712 as=3.712 pd=27.34 ps=27.34 ; 2x the n device
XMN5 out lp src_n5 vss sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 nf=3 ad=1.856 as=1.856 pd=14.54 ps=14.54 ; 6.4x unit, half the main gm at code 0 after its switches
XMN5S src_n5 vdd vss vss sky130_fd_pr__nfet_01v8 w=19.2 l=0.15 nf=10 ad=5.568 as=5.568 pd=44.2 ps=44.2 ; always on, matches the code switches
XMP5S src_p5 vss vdd vdd sky130_fd_pr__pfet_01v8 w=57.6 l=0.15 nf=10 ad=16.704 as=16.704 pd=121 ps=121 ; always on, matches the code switches
XMP63 out lp src_p3 vdd sky130_fd_pr__pfet_01v8_lvt w=8.16 l=0.35 nf=2 ad=2.3664 as=2.3664 pd=17.48 ps=17.48 ; 2x the n device
XMN63 out lp src_n3 vss sky130_fd_pr__nfet_01v8_lvt w=4.08 l=0.15 nf=2 ad=1.1832 as=1.1832 pd=9.32 ps=9.32 ; 8x the 0.51 unit code step
XMN63S src_n3 code3 vss vss sky130_fd_pr__nfet_01v8 w=12.24 l=0.15 nf=6 ad=3.5496 as=3.5496 pd=27.96 ps=27.96 ; switch, 3x the device it feeds
XMP63S src_p3 code_b3 vdd vdd sky130_fd_pr__pfet_01v8 w=36.72 l=0.15 nf=6 ad=10.6488 as=10.6488 pd=76.92 ps=76.92 ; switch, 4.5x the device it feeds for the weaker holes
XMP62 out lp src_p2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=0.35 nf=1 ad=1.1832 as=1.1832 pd=8.74 ps=8.74 ; 2x the n device
XMN62 out lp src_n2 vss sky130_fd_pr__nfet_01v8_lvt w=2.04 l=0.15 nf=1 ad=0.5916 as=0.5916 pd=4.66 ps=4.66 ; 4x the 0.51 unit code step
XMN62S src_n2 code2 vss vss sky130_fd_pr__nfet_01v8 w=6.12 l=0.15 nf=3 ad=1.7748 as=1.7748 pd=13.98 ps=13.98 ; switch, 3x the device it feeds
XMP62S src_p2 code_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=18.36 l=0.15 nf=3 ad=5.3244 as=5.3244 pd=38.46 ps=38.46 ; switch, 4.5x the device it feeds for the weaker holes
XMP61 out lp src_p1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.04 l=0.35 nf=1 ad=0.5916 as=0.5916 pd=4.66 ps=4.66 ; 2x the n device
XMN61 out lp src_n1 vss sky130_fd_pr__nfet_01v8_lvt w=1.02 l=0.15 nf=1 ad=0.2958 as=0.2958 pd=2.62 ps=2.62 ; 2x the 0.51 unit code step
XMN61S src_n1 code1 vss vss sky130_fd_pr__nfet_01v8 w=3.06 l=0.15 nf=2 ad=0.8874 as=0.8874 pd=7.28 ps=7.28 ; switch, 3x the device it feeds
XMP61S src_p1 code_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.18 l=0.15 nf=2 ad=2.6622 as=2.6622 pd=19.52 ps=19.52 ; switch, 4.5x the device it feeds for the weaker holes
XMP60 out lp src_p0 vdd sky130_fd_pr__pfet_01v8_lvt w=1.02 l=0.35 nf=1 ad=0.2958 as=0.2958 pd=2.62 ps=2.62 ; 2x the n device
XMN60 out lp src_n0 vss sky130_fd_pr__nfet_01v8_lvt w=0.51 l=0.15 nf=1 ad=0.1479 as=0.1479 pd=1.6 ps=1.6 ; 1x the 0.51 unit code step
XMN60S src_n0 code0 vss vss sky130_fd_pr__nfet_01v8 w=1.53 l=0.15 nf=1 ad=0.4437 as=0.4437 pd=3.64 ps=3.64 ; switch, 3x the device it feeds
XMP60S src_p0 code_b0 vdd vdd sky130_fd_pr__pfet_01v8 w=4.59 l=0.15 nf=1 ad=1.3311 as=1.3311 pd=9.76 ps=9.76 ; switch, 4.5x the device it feeds for the weaker holes

* wire loads
cw_out out vss 8f ; wire to the VGA, about 40 um
cw_lp lp vss 4f ; wire, about 20 um
.ends ctle
