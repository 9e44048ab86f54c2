* frontend: pad, TIA, equaliser chain of both halves, DCOC loop and bias
.subckt frontend pad out_p out_n ctle3 ctle2 ctle1 ctle0 ctle_b3 ctle_b2 ctle_b1 ctle_b0
+ vga2 vga1 vga0 vga_b2 vga_b1 vga_b0 fast limit vcm iref vdd vss

* input and TIA
xpad pad tia_in vdd vss rx_pad
xtia tia_in tia_out tia_ref dcoc_gate vdd vss tia

* signal half
xctle_s tia_out ctle_s ctle3 ctle2 ctle1 ctle0 ctle_b3 ctle_b2 ctle_b1 ctle_b0 vdd vss ctle
xvga_s1 ctle_s vga_s1 vga2 vga1 vga0 vga_b2 vga_b1 vga_b0 vdd vss vga_stage
xvga_s2 vga_s1 vga_s2 vga2 vga1 vga0 vga_b2 vga_b1 vga_b0 vdd vss vga_stage
xvga_s3 vga_s2 out_n vga2 vga1 vga0 vga_b2 vga_b1 vga_b0 vdd vss vga_stage

* reference half
xctle_r tia_ref ctle_r ctle3 ctle2 ctle1 ctle0 ctle_b3 ctle_b2 ctle_b1 ctle_b0 vdd vss ctle
xvga_r1 ctle_r vga_r1 vga2 vga1 vga0 vga_b2 vga_b1 vga_b0 vdd vss vga_stage
xvga_r2 vga_r1 vga_r2 vga2 vga1 vga0 vga_b2 vga_b1 vga_b0 vdd vss vga_stage
xvga_r3 vga_r2 out_p vga2 vga1 vga0 vga_b2 vga_b1 vga_b0 vdd vss vga_stage

* common-mode hold of each VGA stage pair
xcmfb1 vga_r1 vga_s1 cm1 vdd vss cmfb
xcmfb2 vga_r2 vga_s2 cm2 vdd vss cmfb
xcmfb3 out_p out_n vcm vdd vss cmfb

* DCOC loop and bias
xdcoc out_p out_n dcoc_gate fast limit dcoc_bias vdd vss dcoc_amp
xbias iref dcoc_bias vdd vss bias
.ends frontend
