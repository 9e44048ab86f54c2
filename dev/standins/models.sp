* Behavioural stand-in, development deck only; written by dev/standins.py

.model sa_adc adc_bridge(in_low=0.89 in_high=0.91 rise_delay=1e-12 fall_delay=1e-12)
.model sa_dac dac_bridge(out_low=0 out_high=1.8 t_rise=20e-12 t_fall=20e-12)
.model sa_dff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=5e-12 fall_delay=5e-12)
.model sa_inv d_inverter(rise_delay=5e-12 fall_delay=5e-12)
