# A misfit past its bound is a failed figure of the bench, not a stopped bench (W5)

## What was found

The model's fits raised `FitError` when the compression fit's rms misfit passed
`COMPRESSION_MISFIT[code]` or the CTLE polynomial's passed `CTLE_MISFIT[code]`, and
`python3 -m piro.fit` turned that into exit 1. The planted fault
`tests/faults/cmfb_diode_width.patch` then stopped the afe bench at ss_hot (14.1% of V at VGA
code 1 against 13.5%), sign-off counted the stopped bench as no catch, and `signoff run
signoff/piro.toml` ended in SIGNOFF OPEN with every row met and the fault listed as
`piro:faults:cmfb_diode_width`.

## Change

- `piro.fits.fit_point(..., strict=True)` judges both fits together (`misfits`,
  `judge_misfits`, `worst_misfit`). Strict, it raises on the first misfit past its bound, the
  CTLE polynomial's before the compression's, with the old wording. Otherwise it goes on with
  what it fitted, and the parameter file's notes and the `.json` beside it record the misfits.
- The afe, noise, model and lane modes fit with `strict=fits.strict_wanted()`, which is true only
  under `PIRO_STRICT_FITS=1`, and print `fit_misfit_excess_pct` at every corner: the largest
  misfit minus its bound over the codes of both fits, in points of percent, negative when clean.
  A line before it names the fit, the code, the misfit and the bound. The model bench prints the
  worst of its points.
- Each of those benches has a stretch row in its part (`afe_fit_misfit`, `noise_fit_misfit`,
  `model_fit_misfit`, `lane_fit_misfit`, and for the lane's stretch runs `lane_fit_misfit_50ua`
  and `lane_fit_misfit_3g2`) on the same runs as its other rows, so it adds no run. signoff
  records only rows' figures (`spec.NAME`, the worst over the runs), which a goal can name; a
  goal on a bench's printed figure alone finds nothing. Each plain row has a `[[goal]]` with
  `max = 0` on its figure. A toy configuration showed the mechanism: a stretch row with `max = 0`
  keeps the largest value over its corners, and the goal fails at 0.6 and passes at -0.3.
- `make lane`, `make lane-dev`, `make bench-NAME` and the lane runs of `make plots` set
  `PIRO_STRICT_FITS=1`, so the figures that they keep never come from a bad fit. The crossed
  corners, `make equalizer-linearity`, `make crossed-linearity` and `make pi-table-check` call no
  fit with a misfit bound (`piro.pi_check` walks the clock with `fits.Point` and builds the
  table with `fits.pi_table`, neither of which has one), and the training plot reads the
  committed fitted sets, which a test holds to their bounds.

## Runs

`signoff sim signoff/piro.toml afe --corner C` with both afe runs of a corner at a time held to
two cores (extracted TIA, the other blocks' schematics):

| Tree | Corner | Trained CTLE / VGA | Transimpedance | Bandwidth | Peaking | fit_misfit_excess_pct | Worst misfit |
|---|---|---|---|---|---|---|---|
| 4de565a | ss_hot | 15 / 0 | 67.12 dBohm | 2.591 GHz | 2.59 dB | -3.75 | compression, VGA code 5: 3.7% against 7.5% |
| 4de565a + cmfb_diode_width.patch | ss_hot | 11 / 5 | 59.37 dBohm | 1.485 GHz | 2.08 dB | +8.48 | compression, VGA code 7: 14.5% against 6.0% |
| 4de565a + cmfb_diode_width.patch | ss_cold | 6 / 4 | 60.61 dBohm | 1.228 GHz | 2.08 dB | -2.04 | |

The clean ss_hot rows are those of CI's run of 9573189 (67.1 dBohm, 2.59 GHz). On the patched
copy the fit at ss_hot passes its bound at VGA codes 1 to 7 (14.1 to 14.6% against 13.5 to 6%),
goes on, trains the model to CTLE 11 / VGA 5 and runs the front end there, and both rows fail at
both slow corners, so the fault is caught by its row. At ss_cold the faulted chain's compression
stays inside its bounds, and the row reads 60.6 dBohm (58.3 on a patched copy of 421c68f).

On the clean tree the other fitting benches print the figure as well:
`signoff sim signoff/piro.toml noise --corner ss_hot` gave 1.116 uA of input noise at 105 C
(CTLE 15 / VGA 0, 67.12 dBohm, 2.591 GHz) and -3.75, and `signoff sim signoff/piro.toml model
--corner tt` gave 198.71 us, 0 soak errors and 0 retrains in 1.015e7 bits with
`fit_misfit_excess_pct` -2.06, the worst of its five points (compression at VGA code 5, 5.4%
against 7.5%, at -40 C and 1.89 V; -2.87, -2.76, -3.28 and -3.50 at the others), in 9.7 CPU
minutes. `signoff sim signoff/piro.toml lane --corner ss_hot` (which, with `--corner`, also runs
the stretch points at ss_hot) gave 0 bit errors in 127 bits, an eye of 205.82 mV and 0.935 UI,
14.98 pJ a bit and a model eye 2.03% off the transistors' at CTLE 15 / VGA 0, and 0 errors with
104.48 mV at 50 uA and 208.94 mV at 3.2 Gb/s, each with `fit_misfit_excess_pct` -3.75 (the same
fit's compression at VGA code 5 is the nearest to its bound in all three).

signoff's own fault check, `signoff run CONFIG --only faults` on a configuration with
signoff/piro.toml's limits, block parts and afe bench and this fault alone, planted it in a copy
of e906da6 and reported "pass cmfb_diode_width: caught by spec:transimpedance: 59.3693 dBohm (at
least 63) at ss_hot; 2 values from 59.369 to 60.61, 2 outside", in 495 s on two cores.

`make bench-afe CORNER=ss_hot` on the patched copy, which is strict, still stops in the fit:
"afe failed: V tanh(x / V) misses the VGA chain's DC transfer by 14.1% of V at VGA code 1
(allowed 13.5%); the fit is strict (PIRO_STRICT_FITS=1)", and make exits 2.
