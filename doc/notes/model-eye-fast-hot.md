# The model's eye at fast hot silicon and 1.71 V

## What was found

The lane bench at ff, 105 °C and 1.71 V (`signoff sim signoff/piro.toml lane --corner ff_hot -j 1
--at vdd=1.71 --at iph_pp=100e-6 --at bit_rate=2.5e9`, revision db7fb46, extracted TIA) trained
to CTLE 12, VGA 2, data 60 and edge 45 and carried the period with 0 errors, but its eye is
93.5 mV on transistors and 113.1 mV on the model, an `eye_height_error_pct` of 21.0% against the
`model_agreement` row's 20%.

The whole gap is in the ones. The lowest ones on transistors are 39.8 mV (d1, bit 34 of the
period) and 40.8 mV (d3, bit 96), both a one right after a zero, and the model puts the lowest
ones of those slicers at 59.5 mV. The highest zero is -53.6 mV on both, and the sampling instants
agree within 2.5 ps, with the transistors 26.2 ps ahead of their own eye centre. The locked
ff_hot corner at 1.89 V has the same shortfall (49.5 mV against 69.4 mV in the lane document's
run at 3f03090, a 15.8% error in CI's run of 9573189), so the supply shrinks the eye rather than
opening a new gap.

## Cause

Not established. On transistors the ones that follow a zero close by about 20 mV more than on
the model, while the zeros that follow a one match, so the transistors' rising edge at the
slicers is slower than their falling edge at fast hot silicon. The model's pulse response and
its V tanh(x / V) limit are the same for both directions and can't show that. No deck has yet
separated the rising and falling edges of the front end at this corner.

## Fix, and what is left

None is built. The miss stands as an open item. A step response of the front end at the
trained codes, up and down, at ff, 105 °C and 1.71 V would show which stage is asymmetric and
whether the model needs a separate rise and fall.
