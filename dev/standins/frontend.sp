* Behavioural stand-in, development deck only; written by dev/standins.py

.subckt frontend pad out_p out_n ctle3 ctle2 ctle1 ctle0 ctle_b3 ctle_b2 ctle_b1 ctle_b0 vga2 vga1 vga0 vga_b2 vga_b1 vga_b0 fast limit vcm iref vdd vss
vsense pad padx 0
rin padx vbias 200
vbias vbias vss 0.9
bsignal raw vss V = 0.9 - 4000 * (i(vsense) - {iph_avg})
rpole raw out_n 1k
cpole out_n vss 0.1p
vref out_p vss 0.9
vcm vcm vss 0.9
rlimit limit vss 1meg
riref iref vss 10k
.ends
