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

Every figure below comes from the schematic netlists (no block is drawn yet), and the source
column or the text names the run that made it. The lane figures come from one PRBS7 period,
127 bits compared at each corner, with the registers' reset codes (CTLE 8, VGA 0) and the
interpolator code placed from the lane's own clock-path fits; the codes that training finds on
the model are not handed to the lane yet. A run of 127 bits shows that the lane works; it proves
no low error rate. Each row is `signoff sim signoff/piro.toml lane --corner C` on this revision.
The model's eye comes from the model fitted at the same corner, played at the same codes, bits
and timing without noise.

| Corner | Bit errors | Bits | Eye height | Eye width | Energy | Mean in_p - in_n | Model eye (error) | Lane CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 127 | 407.5 mV | 0.93 UI | 19.2 pJ/bit | -1.6 mV | 435.4 mV (6.8%) | 1,849 s |
| ss_hot | 0 | 127 | 494.5 mV | 0.83 UI | 13.7 pJ/bit | 4.8 mV | 557.7 mV (12.8%) | 1,787 s |
| ss_cold | 0 | 127 | 452.7 mV | 0.78 UI | 10.8 pJ/bit | 5.6 mV | 538.2 mV (18.9%) | 1,862 s |
| ff_cold | 0 | 127 | 283.6 mV | 0.98 UI | 28.5 pJ/bit | 1.2 mV | 295.1 mV (4.1%) | 2,493 s |
| ff_hot | 0 | 127 | 238.7 mV | 0.98 UI | 30.7 pJ/bit | 1.5 mV | 256.5 mV (7.4%) | 2,022 s |
| tt, 50 uA pp (stretch) | 0 | 127 | 214.5 mV | 0.94 UI | 18.8 pJ/bit | 1.7 mV | 219.5 mV (2.3%) | 1,595 s |
| tt, 3.2 Gb/s (stretch) | 0 | 127 | 387.9 mV | 0.90 UI | 15.6 pJ/bit | 0.0 mV | 435.7 mV (12.3%) | 1,647 s |

The lane CPU is the transient alone. The fits before it (data path, clock path and the model)
add about 4.5 minutes a corner. The data slicers sample 15.4 ps before (ss_cold) to 11.3 ps
after (tt) the transistor eye centre, and the model's instant lies 0.5 ps (ff_hot) to 23.1 ps
(ss_hot) after it.

The real-number model is fitted at each corner from ngspice runs of the blocks (schematic), and
the real logic with the C training code brings the lane up on it. The soak sends PRBS31 at
+100 ppm while temperature sweeps -40 to 105 C and supply 1.71 to 1.89 V. Its figures are
estimates from the model, with the noise and jitter given, and about 1e7 bits can say nothing
about error rates below about 1e-7. Each row is `signoff sim signoff/piro.toml model --corner C`.

| Corner | Reset to trained | Soak errors | Soak bits | Retrains | Front-end noise | Jitter |
|---|---|---|---|---|---|---|
| tt | 250.6 us | 0 | 1.015e7 | 0 | 2.01 mV rms | 2.65 ps rms |
| ss_hot | 236.6 us | 0 | 1.015e7 | 0 | 2.96 mV rms | 2.65 ps rms |
| ss_cold | 250.6 us | 0 | 1.015e7 | 0 | 2.96 mV rms | 2.65 ps rms |
| ff_cold | 250.6 us | 0 | 1.015e7 | 0 | 1.20 mV rms | 2.65 ps rms |
| ff_hot | 251.6 us | 0 | 1.015e7 | 0 | 1.20 mV rms | 2.65 ps rms |

The slicer's own noise is taken as 1 mV rms and the jitter is the budget's figure (seven stages
of 1 ps rms), neither simulated. The training trace at tt is in `doc/plots/training_tt.png`.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Logic bench, cases around the model | 0 failures of 15 | 0 | `signoff sim signoff/piro.toml logic`, model |
| Outputs unknown after reset (Icarus) | 0 | 0 | same run |
| Logic synthesised to sky130_fd_sc_hd | 9,143 cells, 98,900 um2 | | `make rtl` |
| Slicer residual offset after trim, worst of 30 mismatch samples | 14.6 mV at ss_hot, 10.6 mV at tt | 10 mV | `signoff sim signoff/piro.toml slicer --samples 30` at each corner, schematic (missed) |
| Midband transimpedance and bandwidth, reset codes | 73.0 dBohm and 2.25 GHz (tt), 75.4 dBohm and 1.98 GHz (ss_cold) | 63 dBohm, 1.6 GHz at trained codes | `signoff sim ... frontend_ac`, schematic; the row waits for the afe mode |
| Input-referred noise to 2.5 GHz | 0.49 uA at ss_hot | 1.5 uA | `signoff sim ... frontend_noise --corner ss_hot`, schematic; the row waits for the noise mode |
| Front end power | 37.1 mW (tt) | | `signoff sim ... frontend_ac`, schematic |
| Lane bench CPU time at tt, fits and transient | about 2,180 s (3,130 s before the decoders left the leaves) | 30 minutes at the slowest corner | note on the lane's simulation time |

Rows that are not met or not built yet are listed in `signoff/pending`, with their reasons.
CI's `signoff run signoff/piro.toml` on revision 212191a gave the same lane, model and logic figures
(SIGNOFF OPEN, 13 of 23 rows met, both planted faults caught) and took 3,308 s (55 minutes) on
8 cores, most of it in the seven lane runs side by side, against the 30-minute aim of the plan.

![Channel loss](doc/plots/channel_loss.png) ![Eye at tt](doc/plots/eye_tt.png) ![Training at tt](doc/plots/training_tt.png)

## Tools

The project needs the machine's EDA image (ngspice 45, the SKY130 kit in `$PDK_ROOT`, Yosys with
read_slang, Icarus Verilog and Verilator), g++ and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items, `signoff/pending`.

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, runs the whole lane on transistors at the typical corner and prints its figures |
| `make test` | installs the Python packages and runs the tests of the measurement code (pytest) |

Other targets: `make rtl` lints and synthesises the logic, `make reset-test` runs the reset
test in Icarus, `make model` builds the lane model with the logic and training code under
Verilator, `make logic-bench` runs the logic bench's cases, `make rtl-check` runs the logic's own
checks, `make pi-table-check` compares the fitted interpolator table with a full walk at tt,
`make lane CORNER=ss_cold` runs another corner, `make bench-NAME CORNER=tt` runs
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
| `piro/` | the fitting script (`python3 -m piro.fit lane` and `model`), its fits, measurement code and plots |
| `rtl/` | the logic in SystemVerilog, one module a file |
| `model/` | the real-number model of the lane in SystemVerilog |
| `train/` | the C training code |
| `verif/` | the Verilator bench of the logic around the model, the reset test and the logic's own checks |
| `signoff/` | the configuration, the locked limits and the open items |
| `dev/` | the development deck's behavioural stand-ins, never used by sign-off |
| `tests/` | tests of the measurement and fitting code, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
