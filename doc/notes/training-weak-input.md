# Training gave up when no CTLE code opened at the first VGA code

## What failed

CI's run of 456c628 ended in SIGNOFF FAIL on one planted fault. With the common-mode hold's
diode inverters drawn six times too wide (`tests/faults/cmfb_diode_width.patch`), the afe bench
stopped at ss_hot and ss_cold: the model trained to no code ("the lane did not train at
265.670 us"), so the bench printed no transimpedance and sign-off counted no catch. The trace of
`+mode=train` on that run's fitted set shows every CTLE code failing its centre probe at VGA 0,
and training ended with train_fail.

## Cause

With the vertical scans, training returned "no span" as soon as no CTLE code opened at the VGA
code it started from. Before them, the VGA floor followed the CTLE scan whatever it found, so a
weak front end still got its gain raised. A weak input (low light, or a front end that lost gain)
would end training the same way on silicon.

## Fix

When no CTLE code opens at the first VGA code, training finds the VGA floor at the register's
CTLE code and scans the CTLE codes again at the floor's code, then goes on as usual. Training on
every corner's fitted set of that CI run gives the same codes as before, since some code opens
at VGA 0 there. Under the fault it trains to CTLE 9 / VGA 7, and the afe bench gives 60.3 dBohm
at ss_cold (63.1 dBohm at ss_hot) against the transimpedance row's 63 dBohm, so the fault fails
the row (`signoff sim signoff/piro.toml afe --corner C -j 1` on a patched copy of the tree).

The logic bench case `no_span` had used 100 mV rms of front-end noise to close the eye. With the
gain raised to VGA 7 that no longer closes it: training found spans of up to 15 steps at seeds 1
to 4 (0 / 7 with margins 6 and 4 at seed 2, 3 / 7 with 9 and 6 at seed 4). The case now adds
400 mV rms, which closes the eye at every code, and passes at seeds 1 to 8.
