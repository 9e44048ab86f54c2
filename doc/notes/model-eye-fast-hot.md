# The model's eye at fast hot silicon and 1.71 V

## What was found

The lane bench at ff, 105 °C and 1.71 V (`signoff sim signoff/piro.toml lane --corner ff_hot -j 1
--at vdd=1.71 --at iph_pp=100e-6 --at bit_rate=2.5e9`, revision db7fb46, extracted TIA) trained
to CTLE 12, VGA 2, data 60 and edge 45 and carried the period with 0 errors, but its eye is
93.5 mV on transistors and 113.1 mV on the model, an `eye_height_error_pct` of 21.0% against the
`model_agreement` row's 20%.

The whole gap is in the ones. The lowest ones on transistors are 39.8 mV (d1, bit 12 of the
period, after five zeros) and 40.8 mV (d3, bit 6, after six zeros), and the model puts the lowest
ones of those slicers at 59.5 mV. The highest zero (d1, bit 0, after seven ones) is -53.6 mV on
both, and the sampling instants agree within 2.5 ps, with the transistors 26.2 ps ahead of their
own eye centre. At ff, -40 °C and 1.71 V the same bits are the worst ones and zeros (74.1 and
-65.3 mV), and there the model agrees within 2.7%. The locked ff_hot corner at 1.89 V has the
same shortfall (49.5 mV against 69.4 mV in the lane document's run at 3f03090, a 15.8% error in
CI's run of 9573189), so the lower supply shrinks the eye rather than opening a new gap.

## Cause

Not established. On transistors a one after a long run of zeros comes up about 20 mV lower than
on the model, while a zero after a long run of ones matches it, which points to a front end that
recovers more slowly from a run of zeros than from a run of ones at fast hot silicon. The model
carries one linear pulse response, the CTLE's polynomial and an odd output limit, all fitted at
this point, and they give the zeros right. Which stage of the front end holds back the ones has
not been run: no deck yet separates its rising and falling steps at this corner.

## Fix, and what is left

None is built. The miss stands as an open item. A step response of the front end at the
trained codes, up and down, at ff, 105 °C and 1.71 V would show which stage is asymmetric and
whether the model needs a separate rise and fall.
