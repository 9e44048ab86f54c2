# The model's data-path delay from the bit-rate transient

## What was found

The lane samples 40 ps (ss_hot) and 55 ps (ss_cold) ahead of its own eye centre on the
transistors, while the model places the same codes 20 and 26 ps later than the transistors do
(lane bench at 2e22e9b, 127 bits a corner). The model's data-path delay came only from the ac
runs, as the pure delay left over the fitted sections, which is under 2 ps at every corner.

The transient that fits the CTLE's input polynomial already drives the CTLE at the bit rate with
the corner's 100 uA swing. Shifting its response in time until the polynomial fit misses least
shows how far the large-signal response lags the small-signal section: on the lane benches' fits
at 2e22e9b about +17 ps at ss_cold (+16 to +18 ps over the codes), +4 to +10 ps at ss_hot, and
under 2 ps at tt and ff_hot. At ss_cold the inverters slew, and that lag is most of the 26 ps
between model and transistors there, but not at ss_hot.

## First try: the lag in the delay and the polynomial fitted on the aligned response

The fit added the median lag over the codes to the pure delay and fitted the polynomial on the
shifted response, which cut its misfit at ss_cold from 12% to 8% at code 15. The lane bench at
e7150d8 (`signoff sim signoff/piro.toml lane --corner C --at iph_pp=100e-6 --at
bit_rate=2.5e9`, extracted TIA, 127 bits a corner, 0 errors everywhere) gave:

| Corner | Codes before | Codes after | Sampling minus centre, transistors / model, before | After |
|---|---|---|---|---|
| tt | 15 / 0 / 85 / 70 | 15 / 2 / 85 / 71 | -24.8 / -17.7 ps | -40.2 / -32.7 ps |
| ss_hot | 15 / 0 / 69 / 55 | 15 / 0 / 69 / 55 | -40.3 / -20.4 ps | -40.3 / -20.4 ps |
| ss_cold | 15 / 0 / 106 / 92 | 15 / 0 / 73 / 61 | -54.9 / -28.9 ps | -69.2 / -43.0 ps |

The whole lane did move about 17 ps later at ss_cold, but the aligned polynomial changed the
model's eye enough that training wrote a data offset of 12 steps instead of 14, and at tt it
chose VGA code 2. The model's own sampling moved 14 ps further from its own eye centre, and the
gap to the transistors stayed at 26 ps. The eye heights kept their agreement (4.7% at ss_cold,
3.1% at tt). This was not kept.

## Fix: the lag in the delay, the polynomial as before

The fit now adds the median lag to the pure delay and fits the polynomial on the response as
simulated, so the model's eye keeps its shape and only moves in time. The lane bench at 421c68f
(same command and sources otherwise) gave:

| Corner | Codes | Eye | Model eye (error) | Sampling minus centre, transistors / model |
|---|---|---|---|---|
| tt | 15 / 1 / 86 / 71 | 166.8 mV | 172.6 mV (3.5%) | -18.4 / -10.7 ps |
| ss_hot | 15 / 0 / 69 / 55 | 205.9 mV | 210.0 mV (2.0%) | -40.3 / -20.4 ps |
| ss_cold | 15 / 0 / 108 / 93 | 197.0 mV | 169.9 mV (13.8%) | -26.1 / +2.4 ps |
| ff_hot | 11 / 1 / 98 / 83 | 90.7 mV | 107.7 mV (18.8%) | -30.3 / -31.7 ps |

At ss_cold the transistors now sample 26 ps ahead of their eye centre instead of 55 ps, inside
the design review's +-40 ps, and at tt 18 ps instead of 25 ps. The gap between model and
transistors did not close (28.5 ps at ss_cold, 20 ps at ss_hot), because the model's own trained
instant moved with the transistors'. The lag of the VGA stages, which the CTLE's transient does
not see, is the likely rest of it, and the model agreement at ss_cold went from 7.0% to 13.8%.
The median lags were 0.7 ps (tt), 5.0 ps (ss_hot), 17.7 ps (ss_cold) and 0.0 ps (ff_hot). ss_hot
kept its codes and figures, since 5 ps is under half a step. At tt 0.7 ps was enough to move
training from VGA code 0 to code 1, whose scores were within a step of each other.
