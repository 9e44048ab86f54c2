* cmfb: common-mode hold of one VGA stage pair
.subckt cmfb in_p in_n ctrl vdd vss

* diode inverters
XMP1 in_p in_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; 2x the n device
XMN1 in_p in_p vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 ; 3x unit, about 2 mS of common-mode conductance
XMP2 in_n in_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 ; 2x the n device
XMN2 in_n in_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16 ; matches XMN1

* cross inverters
XMP3 in_n in_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 nf=2 ad=1.885 as=1.885 pd=14.16 ps=14.16 ; 2x the n device
XMN3 in_n in_p vss vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.15 nf=2 ad=0.9425 as=0.9425 pd=7.66 ps=7.66 ; 1.08x the diode, cancels its conductance for the difference
XMP4 in_p in_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.5 l=0.35 nf=2 ad=1.885 as=1.885 pd=14.16 ps=14.16 ; 2x the n device
XMN4 in_p in_n vss vss sky130_fd_pr__nfet_01v8_lvt w=3.25 l=0.15 nf=2 ad=0.9425 as=0.9425 pd=7.66 ps=7.66 ; matches XMN3

* common-mode sense
XRP in_p ctrl vss sky130_fd_pr__res_high_po_0p35 l=50 ; about 51 kohm, loads each output by under 1%
XRN in_n ctrl vss sky130_fd_pr__res_high_po_0p35 l=50 ; matches XRP
XCF ctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 200 fF, filters the vcm of the slicers
.ends cmfb
