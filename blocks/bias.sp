* bias: reference mirror
.subckt bias iref ibias vdd vss
XMR iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; reference diode for 20 uA
XMD ibias iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:5, draws the 4 uA DCOC bias
cw_ibias ibias vss 10f ; wire to the DCOC amplifier, about 60 um
.ends bias
