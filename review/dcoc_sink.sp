* dcoc_sink: sink current at the limit flag's trip points, present comparator and a proposed one
.include ../blocks/tia.sp
.include ../blocks/dcoc_amp.sp
.include ../blocks/bias.sp
.option sparse
.csparam supply = {vdd}

* supplies and bias
vsup vdd 0 {vdd}
iref vdd iref {20u}
xbias iref ibias vdd 0 bias

* The TIA's input sits at its inverter's trip point once the sink carries the
* photocurrent, and its reference output idles there too, so the copy of the
* sink below sees the drain voltage of the real one.
xtia tia_in tia_out tia_ref tia_gate vdd 0 tia
vtia_gate tia_gate 0 0
esink_drain sink_drain 0 tia_ref 0 1
vsink sink_drain sink_into 0
xsink sink_into gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier with its sense inputs balanced, gate swept
vcm cm 0 {0.47*vdd}
vgate gate 0 0
xamp cm cm gate 0 limit ibias vdd 0 dcoc_amp

* Proposed comparator: replicas at the sink's own length, 1/9.5 of it, against 1.05 uA
* and 25 uA from the same 4 uA diode, so the trips sit near 10 uA and 240 uA of sink.
.subckt limit_proposed gate ibias low_ok high_flag vdd vss
XMRL low_node gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL low_node ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=2 nf=1 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMRH high_node gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCH high_node ibias vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=25 ad=14.5 as=14.5 pd=114 ps=114
XMIP1 low_ok low_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN1 low_ok low_node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 high_flag high_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN2 high_flag high_node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends limit_proposed
xproposed gate ibias new_low_ok new_high_flag vdd 0 limit_proposed

.control
op
let tia_in_v = v(tia_ref)
print tia_in_v

dc vgate 0 $&supply 1m
let sink_ua = i(vsink)*1e6
let half = supply/2
meas dc sink_max_ua max sink_ua
meas dc low_trip_ua find sink_ua when v(xamp.low_ok)=$&half rise=1
meas dc high_trip_ua find sink_ua when v(xamp.high_flag)=$&half rise=1
meas dc new_low_trip_ua find sink_ua when v(new_low_ok)=$&half rise=1
meas dc new_high_trip_ua find sink_ua when v(new_high_flag)=$&half rise=1
meas dc gate_at_200_v find v(gate) when sink_ua=200 rise=1
meas dc gate_at_250_v find v(gate) when sink_ua=250 rise=1
.endc
.end
