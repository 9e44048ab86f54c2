* tia: shunt-feedback inverter TIA, matched dummy and DCOC sink
.subckt tia in out ref dcoc_gate vdd vss

* signal TIA
XMP1 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=104 l=0.35 nf=26 ad=30.16 as=30.16 pd=223.08 ps=223.08 ; chain unit x52, Wp/Wn = 2
XMN1 out in vss vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.15 nf=26 ad=15.08 as=15.08 pd=119.08 ps=119.08 ; chain unit x52, 295 fF of gate against 300 fF of photodiode and pad
XRF1 in out vss sky130_fd_pr__res_high_po_0p69 l=16.5 ; 8.3 kohm at tt, 0.76 V out for 100 uA pp and 12 dB lost at 1.25 GHz

* DCOC sink
XMS1 in dcoc_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; long and narrow, gm 0.45 mS at 120 uA keeps its noise near 0.15 uA

* dummy TIA
XMP2 ref dummy_in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=104 l=0.35 nf=26 ad=30.16 as=30.16 pd=223.08 ps=223.08 ; copy of XMP1
XMN2 ref dummy_in vss vss sky130_fd_pr__nfet_01v8_lvt w=52 l=0.15 nf=26 ad=15.08 as=15.08 pd=119.08 ps=119.08 ; copy of XMN1
XRF2 dummy_in ref vss sky130_fd_pr__res_high_po_0p69 l=16.5 ; copy of XRF1
XMS2 dummy_in vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sink copy held off, matches the input load

.ends tia
