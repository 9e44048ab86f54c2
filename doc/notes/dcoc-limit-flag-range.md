# The DCOC limit flag rises inside 20 to 200 uA

## What failed

The plan asks that the DCOC sink and its limit flag cover 20 to 200 uA of average
photocurrent at every corner with margin. `make dcoc-range` at c085426 (the circuits of
40fe11a, extracted TIA) fitted the flag's trip points at 15.59 / 156.4 uA (tt),
14.49 / 169.3 (ss_hot), 19.96 / 174.4 (ss_cold), 15.04 / 146.1 (ff_cold) and
12.85 / 146.1 (ff_hot). At 200 uA the flag is raised at every corner, and at 20 uA it is
raised at ss_cold in the fast setting. The sink itself is not the limit: at the front
end's operating point it carries 198 to 200 uA at every corner, and the loop pulls it to
332 uA at ss_hot and to about 400 uA elsewhere when 400 uA comes in (document on the DCOC
range).

## Cause

The comparator was sized for about 150 uA at the top (the description of the DCOC
amplifier says so), below the plan's 200 uA. Its replicas are also 0.42 um by 4 um
against the sink's 4 um by 1 um, a nominal ratio of 38, but the kit's threshold moves
with length and width, so against the nominal 0.25 and 4 uA the ratio that the sweep shows (review/dcoc_sink.sp, `make
dcoc-sink`) is 36 to 43 at the top (144 to 173 uA over 4 uA) and 53 to 78 at the bottom
(13.3 to 19.4 uA over 0.25 uA), where the devices run near weak inversion. The bottom
therefore lands on 20 uA at ss_cold.

The model makes it worse at the top. It clamps its sink at `dcoc_range_ua`, the flag's
trip points, so at 200 uA it leaves 26 to 54 uA as an offset, and the lane fails
bring-up on the model at tt, ss_hot, ff_cold and ff_hot, where the transistor sink would
have carried the current.

## Proposed fix

This section is the proposal as it stood at e41be69, before anything was built.


Only the comparator in the DCOC amplifier changes. The sink in the drawn TIA stays as it
is, so the TIA's layout, input capacitance and noise do not move.

| Device | Now | Proposed |
|---|---|---|
| XMRL, XMRH (sink replicas) | 0.42 um by 4 um | 0.42 um by 1 um, the sink's length, 1/9.5 of it |
| XMCL (low reference) | 0.5 um by 2 um, 0.25 uA | 2.1 um by 2 um, 1.05 uA |
| XMCH (high reference) | 8 um by 2 um, 4 fingers, 4 uA | 50 um by 2 um, 25 fingers, 25 uA |

Both references still mirror the amplifier's 4 uA diode (8 um by 2 um). With the replicas
at the sink's own length the ratio follows the sink much more closely. The gate sweep of
review/dcoc_sink.sp, which carries the proposed comparator beside the present one, gives
these sink currents at the trips (schematic of the DCOC amplifier, extracted TIA):

| Corner | Low trip | High trip | Sink at gate = vdd |
|---|---|---|---|
| tt | 9.8 uA | 247.5 uA | 507 uA |
| ss_hot | 10.5 uA | 271.3 uA | 340 uA |
| ss_cold | 11.0 uA | 258.9 uA | 545 uA |
| ff_cold | 8.6 uA | 234.0 uA | 748 uA |
| ff_hot | 8.3 uA | 227.0 uA | 454 uA |

With mismatch, `signoff sim review/dcoc_range.toml dcoc_sink --corner C --samples 20` at
the two corners that bound the proposal gives:

| Corner, 20 samples | Present, low / high | Proposed, low / high |
|---|---|---|
| ss_cold | 16.3 to 22.6 / 162.6 to 183.9 uA | 9.4 to 14.8 (sigma 1.5) / 238.8 to 282.3 uA |
| ff_hot | 11.4 to 15.3 / 137.3 to 151.3 uA | 7.2 to 10.8 / 213.2 to 243.8 uA (sigma 8.4) |

Without mismatch, 20 uA then sits at least 1.8 times above the low trip, the high trip lies at least 13.5%
above 200 uA (ff_hot), and the highest trip (271 uA at ss_hot) 20% below what the sink can
carry there. Under mismatch the top is the tighter end: the lowest of the 20 samples at
ff_hot trips at 213 uA, and three sigma below the mean is 202 uA. Raising XMCH to 26 uA
(52 um) would centre the top between 200 uA and the 332 uA that the loop reaches at
ss_hot, at the price of the margin to that reach, and has not been simulated. A wider sink would raise its reach further, but it would add drain junction
and overlap capacitance at the TIA input and sink noise (gm grows as the overdrive falls at
the same current), and the drawn TIA and every row would have to be redone, so it is not
proposed.

## What it costs, as proposed

- The comparator draws about a ninth of the sink current through the high replica, up to
  21 uA at 200 uA against 4 uA now, about 40 uW at 1.8 V.
- XMCH grows to 100 um2 of gate; the replicas shrink from 1.7 to 0.42 um2 each, so the
  load on the integrating node falls a little. The DCOC amplifier is not drawn yet.
- The description of the DCOC amplifier, its `dcoc_amp` bench figures (the gate voltages
  at the trips) and every row that runs the front end have to be rerun, since the
  comparator sits on every front-end deck even though it carries no signal.
- The fitted `dcoc_range_ua` would become about 8 to 11 and 227 to 271 uA, so the model
  would cancel 200 uA. The model still clamps its sink at the flag rather than at the
  sink's reach, which a second fitted pair (the loop's reach from an operating point at
  400 uA, as the dcoc mode takes it) would correct.

## What was built

The comparator of the DCOC amplifier (blocks/dcoc_amp.sp, 9401015) is the proposal's with one
change: the high reference is 26 uA (52 um by 2 um, 26 fingers) rather than 25 uA.

| Device | 40fe11a | Built (9401015) |
|---|---|---|
| XMRL, XMRH (sink replicas) | 0.42 um by 4 um | 0.42 um by 1 um |
| XMCL (low reference) | 0.5 um by 2 um, 0.25 uA | 2.1 um by 2 um, 1.05 uA |
| XMCH (high reference) | 8 um by 2 um, 4 fingers, 4 uA | 52 um by 2 um, 26 fingers, 26 uA |

The high reference was taken from the sink sweep with 20 mismatch samples at ff_hot, where the
top trip is lowest, and at ss_hot, where the sink reaches least (332 uA with 400 uA in). The
deck review/dcoc_sink.sp now carries the built comparator, that of 40fe11a and copies of the
built one with 25 uA and 27 uA at the top. At 9401015 (`signoff sim review/dcoc_range.toml
dcoc_sink --corner C --samples 20`, schematic of the DCOC amplifier, extracted TIA) the top
trip's mean lies 3.7, 6.0 and 4.7 sigma above 200 uA at ff_hot and 6.3, 6.7 and 3.1 sigma below
332 uA at ss_hot for 25, 26 and 27 uA. At 27 uA the highest sample at ss_hot trips at 323.0 uA,
9 uA short of the sink's reach, so 26 uA keeps the larger margin at both ends. The description
of the DCOC amplifier gives the table. The sink in the drawn TIA, the layout and the rest of the
amplifier did not change, and the planted fault tests/faults/dcoc_sense_swapped.patch still
applies unchanged (`patch -p1 --dry-run`, no offset or fuzz), since its hunk lies above the
comparator.

## What the runs showed

- Sink sweep (`make dcoc-sink` at 9401015): low / high trips of 9.8 / 257.4 uA (tt), 10.5 / 282.9
  (ss_hot), 11.0 / 269.1 (ss_cold), 8.6 / 243.2 (ff_cold) and 8.3 / 236.2 (ff_hot). Under
  mismatch the low trip stays at or below 14.0 uA (ss_cold, mean 10.5 uA, sigma 1.5 uA) and the
  high trip runs from 223.9 uA (lowest at ff_hot, sigma 6.0 uA) to 291.4 uA (highest at ss_hot,
  sigma 7.4 uA).
- `make dcoc-range` at 9401015 (extracted TIA, 1,117 CPU s for ten runs): the fit puts
  `dcoc_range_ua` at 7.93 to 11.21 uA and 236.3 to 287.9 uA, the model trains at 20 uA and at
  200 uA at every corner with the DCOC flag low, and on the transistors the sink carries the
  average with `limit` low at both ends, in both settings, at every corner. Only ss_hot at 20 uA
  in the tracking setting stays outside the 5% rule (21.03 uA), which is the loop's static
  error and is the same as before.
- The `dcoc_amp` bench at tt and ss_cold moved only where the comparator is: the gate voltages
  at the trips (0.72 and 1.38 V at tt against 0.76 and 1.18 V) and the amplifier's power (22 and
  60 uW at tt against 11 and 50 uW), plus the phase at 10 MHz by 0.05 to 0.22 degrees through
  the larger reference's gate on `ibias`. The loop's corners in review_r8_dcoc_corner rose by
  0.10 to 0.16% at tt and at ss_cold, and the step settling of review_r3_polarity fell from
  2.173 to 2.169 us at tt and from 1.714 to 1.711 us at ss_cold (each against a run with the
  comparator of e610bf6 put back), because the replicas' gate area on the 11.4 pF node fell
  from 3.4 to 0.8 um2, about 20 fF.
- The lane at tt (`signoff sim signoff/piro.toml lane --corner tt`, circuits of 9401015,
  extracted TIA, KLU) trained to the same codes as CI's run of 9573189 at all three of its
  points and carried them with 0 errors in 127 bits: 15 / 0 / 20 / 6 with a 140.3 mV eye of
  0.98 UI and 21.6 pJ/bit, 14 / 1 / 22 / 7 and 107.2 mV at 50 uA peak to peak, and
  15 / 0 / 31 / 16 and 140.4 mV at 3.2 Gb/s. The model's eye error came out at 3.35%, 1.16%
  and 3.56%, against 3.3%, 1.1% and 3.6% in the README's lane figures from CI's run.
- The same main point run with the comparator of e610bf6 put back (`--at iph_pp=100e-6 --at
  bit_rate=2.5e9`) gave the same codes and errors. Against it the eye fell by 0.036 mV (140.298
  to 140.262 mV), the model's eye error rose from 3.33% to 3.35%, and the sampling point moved
  by 0.04 ps. We take these for the transient's own scatter between two netlists that differ,
  since the comparator carries no signal. The energy rose by 0.0045 pJ/bit (21.637 to 21.642),
  which is the comparator's extra 6 uA from the supply at 70 uA of sink current. The model's own
  figures came out the same to every digit. The three points took 1,486 CPU s, and the main
  point alone 508 s.

The range of 20 to 200 uA is therefore met at every corner with margin, on the model and on the
extracted TIA. The model still clamps its sink at the flag's trip points rather than at the
sink's reach, but with these trips it trains at 200 uA at every corner, so it was left as it is.
A second fitted pair for the loop's reach would still make the model's sink honest above the top
trip, where the transistor sink keeps going to 332 uA (ss_hot) or about 400 uA.
