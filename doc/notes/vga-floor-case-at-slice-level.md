# vga_floor: 20 uA trains the same VGA code as 100 uA

## What was found

With the slice level in training, the logic bench case `vga_floor` fails at seeds 1, 2 and 3
(`build/model/piro_sim +params=tests/cases/model_typical.params +mode=cases +seed=S`, logic and
training code of 6c22903, hand-written typical set): training at 20 uA peak to peak ends at VGA 0,
as at 100 uA, where the case asks for a larger code.

## Cause

The floor now asks 8 slice steps of the nominal 4.7 mV, 37.6 mV, about the slice level and at the
winning code's operating offset. Before, it asked 18 trim steps of the typical set's 2 mV, 36 mV,
about zero and at the centre offset of 16. At 20 uA and VGA 0 the typical set's eye is open from
-8 to +8 slice steps at the winner's offset (CTLE 3, offset 15, trace of the case written by a
local build that was not committed), so the floor's probe at 8 steps passes there. The eye at
20 uA sits right at the floor, and the probes' better centring in level and phase tips it open.

## Status

Not fixed. The floor stays at 36 mV (8 slice steps), since changing its height would move the
trained amplitude at every corner to suit one case, and the case stays in as a listed miss. Its
premise, that a fifth of the photocurrent needs more gain to reach the floor, holds for the
typical set only with some margin below 20 uA.
