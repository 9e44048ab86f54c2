* dcoc_sink: sink current at the limit flag's trip points, the comparator and its alternatives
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

* Alternatives on the same gate: the comparator of 40fe11a (replicas 4 um long,
* 0.25 uA and 4 uA), and the built one with 25 uA and 27 uA at the top, the
* neighbours of its 26 uA, whose spread under mismatch set the choice.
.subckt limit_other gate ibias low_ok high_flag vdd vss lr=1 wl=2.1 wh=52 nfh=26
XMRL low_node gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lr} nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCL low_node ibias vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l=2 nf=1 ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
XMRH high_node gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={lr} nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCH high_node ibias vdd vdd sky130_fd_pr__pfet_01v8 w={wh} l=2 nf={nfh} ad={0.29*wh} as={0.29*wh} pd={2*wh+0.58*nfh} ps={2*wh+0.58*nfh}
XMIP1 low_ok low_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN1 low_ok low_node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIP2 high_flag high_node vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIN2 high_flag high_node vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends limit_other
xbefore gate ibias before_low_ok before_high_flag vdd 0 limit_other lr=4 wl=0.5 wh=8 nfh=4
xhigh25 gate ibias high25_low_ok high25_flag vdd 0 limit_other wh=50 nfh=25
xhigh27 gate ibias high27_low_ok high27_flag vdd 0 limit_other wh=54 nfh=27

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
meas dc before_low_trip_ua find sink_ua when v(before_low_ok)=$&half rise=1
meas dc before_high_trip_ua find sink_ua when v(before_high_flag)=$&half rise=1
meas dc high25_trip_ua find sink_ua when v(high25_flag)=$&half rise=1
meas dc high27_trip_ua find sink_ua when v(high27_flag)=$&half rise=1
meas dc gate_at_200_v find v(gate) when sink_ua=200 rise=1
meas dc gate_at_250_v find v(gate) when sink_ua=250 rise=1
.endc
.end
