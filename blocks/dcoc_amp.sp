* dcoc_amp: DCOC integrator with limit flag
.subckt dcoc_amp sense_p sense_n gate fast limit ibias vdd vss

* sense low-pass
XRLP sense_p filt_p vss sky130_fd_pr__res_high_po_0p35 l=28 ; about 30 kohm, keeps the VGA output unloaded
XRLN sense_n filt_n vss sky130_fd_pr__res_high_po_0p35 l=28 ; matches XRLP
XCLP filt_p vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; with the pair gate, pole near 15 MHz
XCLN filt_n vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; matches XCLP

* setting select
XMFP fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic inverter
XMFN fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic inverter

* tail currents
* The settings differ only in tail current, so the mirrors and their offsets are the same in both.
XMB0 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32 ; diode for the 4 uA from the bias block
XMTT1 tail_track1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; six in series make the 15 nA tracking tail
XMTT2 tail_track2 ibias tail_track1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stacked for the length
XMTT3 tail_track3 ibias tail_track2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stacked for the length
XMTT4 tail_track4 ibias tail_track3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stacked for the length
XMTT5 tail_track5 ibias tail_track4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stacked for the length
XMTT6 tail ibias tail_track5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; stacked for the length
XMTF tail_fast ibias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6 ; adds 20 uA in the fast setting
XMSW tail fast_b tail_fast vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 ; fast tail switch, long so that its leakage stays far below the tracking tail

* input pair
XM1 d1 filt_p tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 ; low Vt keeps the tail in saturation at 1.71 V, large for offset
XM2 d2 filt_n tail vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 ; matches XM1

* load diodes and 1:10 mirrors
* The mirrors run in weak inversion, so every device is built from one finger size to keep the ratios exact.
XMD1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=20 ad=4.64 as=4.64 pd=43.6 ps=43.6 ; load diode, 20 fingers
XMD2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=20 ad=4.64 as=4.64 pd=43.6 ps=43.6 ; load diode, 20 fingers
XMO1 gate d1 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 nf=2 ad=0.464 as=0.464 pd=4.36 ps=4.36 ; two fingers, sinks from the gate
XMO2 mirror d2 vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=4 nf=2 ad=0.464 as=0.464 pd=4.36 ps=4.36 ; two fingers into the p mirror
XMP3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=4 nf=2 ad=0.928 as=0.928 pd=7.56 ps=7.56 ; p diode
XMP4 gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=4 nf=2 ad=0.928 as=0.928 pd=7.56 ps=7.56 ; 1:1, sources into the gate

* integrating capacitor
XCI gate vss sky130_fd_pr__cap_mim_m3_1 w=75.4 l=75.4 ; 11.4 pF at tt, scaled with RF so the loop gain over C stays put

* limit comparator
* Replicas of the TIA sink are compared against bias currents, so the flag
* follows the sink current rather than a gate voltage that moves with Vt.
* The replicas keep the sink's 1 um length, because the kit's threshold moves
* with length and a shorter or longer replica would drift from the sink.
XMRL low_node gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink replica, 1/9.5 of XMS1 in the tia
XMCL low_node ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=2 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; 1.05 uA, trips near 10 uA of sink current and below 15 uA at ss_cold under mismatch
XMRH high_node gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink replica, 1/9.5 of XMS1 in the tia
XMCH high_node ibias vdd vdd sky130_fd_pr__pfet_01v8 w=52 l=2 nf=26 ad=15.08 as=15.08 pd=119.08 ps=119.08 ; 26 uA, trips near 240 uA, about as many sigmas above 200 uA at ff_hot as below the 332 uA that the sink reaches at ss_hot

* flag logic
XMIP1 low_ok low_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic inverter
XMIN1 low_ok low_node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic inverter
XMIP2 high_flag high_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic inverter
XMIN2 high_flag high_node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic inverter
XMIP3 high_ok high_flag vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic inverter
XMIN3 high_ok high_flag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic inverter
XMAP1 limit low_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND, limit is high at either end
XMAP2 limit high_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND
XMAN1 limit low_ok stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND, stacked pull-down
XMAN2 stack high_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NAND, stacked pull-down

* wire loads
cw_sense_p sense_p vss 5f ; wire from the VGA, about 30 um
cw_sense_n sense_n vss 5f ; wire from the VGA, about 30 um
cw_gate gate vss 10f ; wire to the sink, about 60 um
.ends dcoc_amp
