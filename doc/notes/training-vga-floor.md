# The VGA is trained by a floor on the eye's height

With the probe offset at 10 steps the training scores ranked the CTLE codes, but not the VGA codes at the fast corners. On the fitted set of CI's lane run at ff_cold (revision 90e43a3), CTLE 13 scored 12.0 steps at VGA 0, 11.0 at VGA 2, 10.0 at VGA 4 and 11.0 at VGA 6, although the model's eye grows from 92 mV at VGA 0 to 131, 194 and 300 mV. The eye's flanks there are steep, so its width at 33 mV (10 steps at 3.3 mV a step) hardly changes with its height. The tie rule then kept VGA 0 or 1 at every corner, and the transistor eye ran from 87.5 mV (ff_cold) to 205.9 mV (ss_hot), a factor of 2.35 against the two of design review U1.

## First try: a larger probe offset

Training wrote the probe offset itself at 12, 13, 14, 16 and 19 steps and kept the width scan for the VGA. The trained VGA code at ff_cold came out 0, 2, 5, 2 and 6 in turn. Above about 12 steps the width does grow with the VGA code at the fast corners, but slowly and with about a step of scatter between probes, so the best score lands anywhere along a slope and the tie rule follows it. At 14 steps ff_cold trained to VGA 5 with a model eye of 337 mV, twice that of the slow corners.

## The floor

The VGA code is now the smallest one at which the eye stays open at the centre with the probe offset raised to the floor's own value. A bisection over the eight codes takes three probes. The floor's code is scored as every code is, and its span gives the operating offset. The CTLE scan is unchanged, at 10 steps. Training now takes 199 us in the model at tt and both slow corners (the fitted sets of `make training-plot`), against 250 to 271 us before, since the VGA scan of five or six codes became three short probes and one scored code.

Model runs on the fitted sets of the lane runs below (lane mode, seed 1), trained VGA code and model eye:

| Floor (steps) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 16 | 0, 145 mV | 0, 210 mV | 0, 170 mV | 0, 130 mV | 1, 112 mV |
| 18 | 0, 145 mV | 0, 210 mV | 0, 170 mV | 1, 157 mV | 2, 138 mV |
| 20 | 0, 145 mV | 0, 210 mV | 0, 170 mV | 1, 157 mV | 2, 138 mV |

The fitted sets are those of the lane runs with the clock fix (floor at 16 steps). On the fitted sets of 90e43a3, seeds 2 and 3 trained the same VGA codes as seed 1 at tt, the slow corners and ff_cold, at 16 and at 18 steps. At ff_hot with 18 steps they trained VGA 1 where seed 1 trained VGA 2, and seed 2 moved the CTLE from 11 to 9.

## The floor at 22 steps, and the fast-hot model

A first lane run with the floor at 22 steps, before the clock fix (note on the model's clock at the slow corners), trained ff_cold to 13 / 3 and ff_hot to 11 / 3. The eye then spanned 119.3 mV (ff_hot) to 205.7 mV (ss_hot), a factor of 1.72, but at ff_hot the model's eye was 147.4 mV against the transistors' 119.3 mV, 23.6% against the model_agreement row's 20%, and the transistors sampled 47.3 ps ahead of their eye centre. At ff_hot the eye's height still grows for 100 ps after the trained instant, in the model and on the transistors alike (the transistor eye is 119 mV at the instant and 169 mV 100 ps later), so a timing error there moves the height a lot.

The cause of that timing error was looked for but not found. Driving the three VGA stages with the CTLE's large-signal output at ff_hot (CTLE 11) gave the same crossing delay at full swing and at a tenth of it (72.4 ps against 72.2 ps at VGA 0, 93.3 ps against 93.3 ps at VGA 3), so the VGA has no large-signal lag there. The whole front end at ff_hot with 100 uA against 10 uA peak to peak (the lane deck cut to 30 ns) shifted its mean crossing by 9 ps. The small-signal cascade fits the ac runs to within 2 ps of excess delay at every code.

The floor stays at 18 steps, where the fast corners train to VGA 1 and 2.
