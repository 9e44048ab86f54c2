# libpiro

libpiro is one 2.5 Gb/s NRZ receiver lane for the electrical side of an optical module, on
SKY130 at 1.8 V (1.71 V to 1.89 V, -40 °C to 105 °C). Photodiode current comes in at a bond
pad, and a 32-bit word at 78.125 MHz goes out. Every gain stage of the front end is a CMOS
inverter: a shunt-feedback TIA with a matched dummy, a CTLE that subtracts a low-pass copy of
its input, and a three-stage VGA with active-inductor loads. Eight StrongARM slicers take four
data and four edge samples every 1.6 ns on clocks from four phase interpolators, and TSPC
retimers and demultiplexers hand 16 data and 16 edge bits at 156.25 MHz to the logic.

```
 photodiode   rx_pad       tia (+dummy, DCOC sink)    ctle        vga x3 (+cmfb)
 i_ph, c_pd ─L_bond─► pad ──► TIA ──out──► CTLE s ──► VGA s ──┬──► in_n ┐ 4 data, 4 edge slicers
                               DUMMY ─ref─► CTLE r ──► VGA r ──┼──► in_p ┘ (cal switches inside)
                                 ▲                              │           │ q
                                 └──── dcoc_amp ◄── low-pass ◄──┘           ▼
 ck0..ck7 625 MHz ─► clk_rx ─► 4 interpolators ─► clk_buf ─► slicers   retimers ─► demux4 ─► data, edge
```

The design is described in `doc/` (the blocks in `doc/blocks/`, the review of the plan in
`doc/design_review.rst`, and each design failure met on the way in `doc/notes/`).

## Results

RESULTS_TABLE

## Tools

The project needs the machine's EDA image (ngspice 45, the SKY130 kit in `$PDK_ROOT`) and the
sign-off command `signoff`, which judges every row of the specification. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items, `signoff/pending`.

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, runs the whole lane on transistors at the typical corner and prints its figures |
| `make test` | installs the Python packages and runs the tests of the measurement code (pytest) |

Other targets: `make lane CORNER=ss_cold` runs another corner, `make bench-NAME CORNER=tt` runs
one block bench, `make review` runs the review checks of the plan, `make signoff` runs the whole
sign-off as CI does, `make plots` remakes the plots in `doc/plots/`, and `make lane-dev` runs the
development deck with behavioural stand-ins.

CI (`.ci/run`) installs what it uses, builds, runs `signoff run` on each configuration in
`signoff/`, prints `signoff/pending`, and runs `make test`.

## Layout of the sources

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit for each leaf block |
| `top/` | the levels above the leaves (front end, samplers, clocking, deserializer, lane), wiring only |
| `benches/` | ngspice decks of the blocks and the review checks |
| `piro/` | the fitting script (`python3 -m piro.fit lane`) and its measurement code |
| `signoff/` | the configuration, the locked limits and the open items |
| `dev/` | the development deck's behavioural stand-ins, never used by sign-off |
| `tests/` | tests of the measurement code |
