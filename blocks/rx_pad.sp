* rx_pad: bond pad with ESD clamps
.subckt rx_pad pad core vdd vss
XDN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=60 pj=32 ; ESD to vss, about 55 fF
XMP pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64 ; ESD to vdd through its drain junction, gate held off
RS pad core sky130_fd_pr__res_generic_m3 w=4 l=20 ; metal strap from pad to core
cw_pad pad vss 124f ; pad metal, 60 um square over substrate, with its strap
.ends rx_pad
