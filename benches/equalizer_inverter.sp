* equalizer_inverter: trip point, gm, output conductance and speed of the chain inverter flavours

.subckt inv_std in out vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt inv_lvt in out vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt inv_lvt2 in out vdd vss
Xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* per flavour: trip point, then gm with the output held, then the output conductance with the input held
Xtrip_std trip_std trip_std vdd_std vss inv_std
Chold_std trip_std 0 1u
Vgm_std gm_in_std trip_std dc 0 ac 1
Xgm_std gm_in_std gm_out_std vdd vss inv_std
Vgm_out_std gm_out_std trip_std dc 0
Xgds_std trip_std gds_out_std vdd vss inv_std
Vgds_std gds_out_std trip_std dc 0 ac 1
Vdd_std vdd_std 0 {vdd}

Xtrip_lvt trip_lvt trip_lvt vdd_lvt vss inv_lvt
Chold_lvt trip_lvt 0 1u
Vgm_lvt gm_in_lvt trip_lvt dc 0 ac 1
Xgm_lvt gm_in_lvt gm_out_lvt vdd vss inv_lvt
Vgm_out_lvt gm_out_lvt trip_lvt dc 0
Xgds_lvt trip_lvt gds_out_lvt vdd vss inv_lvt
Vgds_lvt gds_out_lvt trip_lvt dc 0 ac 1
Vdd_lvt vdd_lvt 0 {vdd}

Xtrip_lvt2 trip_lvt2 trip_lvt2 vdd_lvt2 vss inv_lvt2
Chold_lvt2 trip_lvt2 0 1u
Vgm_lvt2 gm_in_lvt2 trip_lvt2 dc 0 ac 1
Xgm_lvt2 gm_in_lvt2 gm_out_lvt2 vdd vss inv_lvt2
Vgm_out_lvt2 gm_out_lvt2 trip_lvt2 dc 0
Xgds_lvt2 trip_lvt2 gds_out_lvt2 vdd vss inv_lvt2
Vgds_lvt2 gds_out_lvt2 trip_lvt2 dc 0 ac 1
Vdd_lvt2 vdd_lvt2 0 {vdd}

* kit resistors
Vr035 r035 0 1
Xr035 r035 0 vss sky130_fd_pr__res_high_po_0p35 l=1
Vr035l r035l 0 1
Xr035l r035l 0 vss sky130_fd_pr__res_high_po_0p35 l=20
Vr141 r141 0 1
Xr141 r141 0 vss sky130_fd_pr__res_high_po_1p41 l=1
Vr573 r573 0 1
Xr573 r573 0 vss sky130_fd_pr__res_high_po_5p73 l=0.5

Vdd vdd 0 {vdd}
Vss vss 0 0

.option sparse
.control
op
let inv_std_trip = v(trip_std)
let inv_std_current = -i(Vdd_std)
echo "inv_std_trip = $&inv_std_trip"
echo "inv_std_current = $&inv_std_current"
let inv_lvt_trip = v(trip_lvt)
let inv_lvt_current = -i(Vdd_lvt)
echo "inv_lvt_trip = $&inv_lvt_trip"
echo "inv_lvt_current = $&inv_lvt_current"
let inv_lvt2_trip = v(trip_lvt2)
let inv_lvt2_current = -i(Vdd_lvt2)
echo "inv_lvt2_trip = $&inv_lvt2_trip"
echo "inv_lvt2_current = $&inv_lvt2_current"
let res_0p35_l1 = -1/i(Vr035)
let res_0p35_l20 = -1/i(Vr035l)
let res_1p41_l1 = -1/i(Vr141)
let res_5p73_l0p5 = -1/i(Vr573)
echo "res_0p35_l1 = $&res_0p35_l1"
echo "res_0p35_l20 = $&res_0p35_l20"
echo "res_1p41_l1 = $&res_1p41_l1"
echo "res_5p73_l0p5 = $&res_5p73_l0p5"

* gm and gds at 1 MHz, capacitances at 1 GHz
ac dec 1 1e6 1e9
let gm_std = abs(i(Vgm_out_std))[0]
let gds_std = abs(i(Vgds_std))[0]
let cin_std = -imag(i(Vgm_std))[3]/(2*pi*1e9)
let cout_std = -imag(i(Vgds_std))[3]/(2*pi*1e9)
let inv_std_gain = gm_std/gds_std
let inv_std_ft = gm_std/(2*pi*(cin_std + cout_std))
echo "inv_std_gm = $&gm_std"
echo "inv_std_gain = $&inv_std_gain"
echo "inv_std_cin = $&cin_std"
echo "inv_std_ft = $&inv_std_ft"
let gm_lvt = abs(i(Vgm_out_lvt))[0]
let gds_lvt = abs(i(Vgds_lvt))[0]
let cin_lvt = -imag(i(Vgm_lvt))[3]/(2*pi*1e9)
let cout_lvt = -imag(i(Vgds_lvt))[3]/(2*pi*1e9)
let inv_lvt_gain = gm_lvt/gds_lvt
let inv_lvt_ft = gm_lvt/(2*pi*(cin_lvt + cout_lvt))
echo "inv_lvt_gm = $&gm_lvt"
echo "inv_lvt_gain = $&inv_lvt_gain"
echo "inv_lvt_cin = $&cin_lvt"
echo "inv_lvt_ft = $&inv_lvt_ft"
let gm_lvt2 = abs(i(Vgm_out_lvt2))[0]
let gds_lvt2 = abs(i(Vgds_lvt2))[0]
let cin_lvt2 = -imag(i(Vgm_lvt2))[3]/(2*pi*1e9)
let cout_lvt2 = -imag(i(Vgds_lvt2))[3]/(2*pi*1e9)
let inv_lvt2_gain = gm_lvt2/gds_lvt2
let inv_lvt2_ft = gm_lvt2/(2*pi*(cin_lvt2 + cout_lvt2))
echo "inv_lvt2_gm = $&gm_lvt2"
echo "inv_lvt2_gain = $&inv_lvt2_gain"
echo "inv_lvt2_cin = $&cin_lvt2"
echo "inv_lvt2_ft = $&inv_lvt2_ft"
.endc
.end
