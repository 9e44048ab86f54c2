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

The TIA is drawn (`layout/tia.tcl`), and every bench that judges a row simulates its extracted
netlist with the schematics of the other blocks. The source column or the text names the run
that made each figure and says where a figure comes from the schematic alone.

The lane runs at the codes that the real logic and the C training code find on the model fitted
at the same corner. Training ends with 20 us at exactly four times the clock rate from the lane
bench's own data phase, and the settled CTLE, VGA and interpolator codes, the DCOC setting and the
trims drive the transistor lane. The lane figures come from one PRBS7 period, 127 bits compared
at each corner. A run of 127 bits shows that the lane works; it proves no low error rate. Each
row is `signoff sim signoff/piro.toml lane --corner C` at 7b6a89e, with the extracted TIA sized
for noise and the other blocks' schematics. The model's eye is the same bits at the same codes and
instants on the model, without noise.

| Corner | Trained CTLE / VGA / data / edge | Bit errors | Bits | Eye height | Eye width | Energy | Model eye (error) | Sampling minus centre | Lane CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15 / 2 / 119 / 102 | 0 | 127 | 279.8 mV | 0.90 UI | 21.5 pJ/bit | 363.1 mV (29.8%) | -35.4 ps | 2,783 s |
| ss_hot | 13 / 0 / 105 / 88 | 0 | 127 | 336.8 mV | 0.85 UI | 15.4 pJ/bit | 462.9 mV (37.4%) | -51.3 ps | 2,558 s |
| ss_cold | 15 / 0 / 12 / 124 | 0 | 127 | 217.5 mV | 0.84 UI | 11.4 pJ/bit | 247.8 mV (13.9%) | -48.0 ps | 2,728 s |
| ff_cold | 9 / 0 / 101 / 84 | 0 | 127 | 245.4 mV | 0.87 UI | 32.9 pJ/bit | 258.0 mV (5.1%) | -12.3 ps | 2,946 s |
| ff_hot | 9 / 1 / 5 / 118 | 0 | 127 | 200.1 mV | 0.75 UI | 35.1 pJ/bit | 243.7 mV (21.8%) | 0.7 ps | 2,800 s |
| tt, 50 uA pp (stretch) | 14 / 0 / 117 / 100 | 0 | 127 | 139.7 mV | 0.97 UI | 21.6 pJ/bit | 145.4 mV (4.1%) | -36.0 ps | 2,418 s |
| tt, 3.2 Gb/s (stretch) | 13 / 0 / 33 / 18 | 0 | 127 | 234.5 mV | 0.89 UI | 17.7 pJ/bit | 343.0 mV (46.2%) | -30.7 ps | 2,445 s |

Every slicer trim trained to -0 (code 32) or -1 step (code 33), since the schematic slicers carry no
mismatch. The DCOC loop was in its tracking setting after training at every corner. The sampling
column is the transistor lane's mean data-slicer instant minus its own eye centre, so the
trained data codes sample up to 51 ps early at the slow corners. The lane CPU is the transient
alone, measured with seven lanes and the model benches sharing the eight cores, and the model fit
before it adds 98 s to 211 s. At the high boost codes that training now picks, the model
overstates the compressed eye at tt, ss_hot and ff_hot, so the model agreement row misses (see
the note on the model's eye at the trained codes). At 50 uA it agrees within 4.1%.

The real-number model is fitted at each corner from ngspice runs of the blocks (schematic), and
the real logic with the C training code brings the lane up on it. The soak sends PRBS31 at
+100 ppm while temperature sweeps -40 to 105 C and supply 1.71 to 1.89 V. Its figures are
estimates from the model, with the noise and jitter given, and about 1e7 bits can say nothing
about error rates below about 1e-7. Each row is `signoff sim signoff/piro.toml model --corner C`
at 7b6a89e, fitted on the extracted TIA sized for noise and the other blocks' schematics.

| Corner | Reset to trained | Soak errors | Soak bits | Retrains | Front-end noise | Jitter | Bench CPU |
|---|---|---|---|---|---|---|---|
| tt | 266.6 us | 0 | 1.015e7 | 0 | 1.94 mV rms | 2.65 ps rms | 9.8 min |
| ss_hot | 251.6 us | 0 | 1.015e7 | 0 | 2.85 mV rms | 2.65 ps rms | 8.2 min |
| ss_cold | 249.6 us | 0 | 1.015e7 | 0 | 2.85 mV rms | 2.65 ps rms | 7.9 min |
| ff_cold | 251.6 us | 0 | 1.015e7 | 0 | 1.14 mV rms | 2.65 ps rms | 10.2 min |
| ff_hot | 250.6 us | 0 | 1.015e7 | 0 | 1.14 mV rms | 2.65 ps rms | 10.1 min |

The slicer's own noise is taken as 1 mV rms and the jitter is the budget's figure (seven stages
of 1 ps rms), neither simulated. The training trace at tt is in `doc/plots/training_tt.png`.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Logic bench, cases around the model | 0 failures of 15 | 0 | `signoff sim signoff/piro.toml logic`, model |
| Outputs unknown after reset (Icarus) | 0 | 0 | same run |
| Logic synthesised to sky130_fd_sc_hd | 9,143 cells, 98,900 um2 | | `make rtl` |
| Slicer residual offset after trim, worst of 30 mismatch samples | 14.6 mV at ss_hot, 10.6 mV at tt | 10 mV | `signoff sim signoff/piro.toml slicer --samples 30` at each corner, schematic (missed) |
| Midband transimpedance, trained codes | 74.4 dBohm (ss_hot, CTLE 13), 69.1 dBohm (ss_cold, CTLE 15) | 63 dBohm | `signoff sim signoff/piro.toml afe --corner C`, extracted TIA |
| Bandwidth, trained codes | 1.85 GHz (ss_hot), 3.20 GHz (ss_cold) | 1.6 GHz | same runs |
| Input-referred noise to 2.5 GHz at 105 C, trained codes | 0.497 uA (ss_hot), 0.531 uA (tt), 0.289 uA (ff_hot) | 1.5 uA | `signoff sim signoff/piro.toml noise --corner C`, extracted TIA |
| TIA channel loss at 1.25 GHz against 100 MHz | -12.69 dB (tt, extracted TIA), -12.09 dB on its schematic | -13 to -11 dB | `signoff run signoff/tia.toml` |
| TIA layout | DRC clean (KLayout deck and Magic), LVS matched, 1,140 um2 | | `signoff run signoff/tia.toml` |
| Front end power, CTLE 8 / VGA 0 | 43.6 mW (tt), of which TIA and dummy 12.2 mW against the budget's 6 mW | | `frontend_ac` and `tia_ac` at tt, schematic, with the TIA sized for noise |
| Lane bench CPU time, model fit and transient | about 2,890 s at tt and 3,160 s at ff_cold (3,130 s at tt before the decoders left the leaves) | 30 minutes at the slowest corner | note on the lane's simulation time |

Rows that are not met or not built yet are listed in `signoff/pending`, with their reasons.
CI's wall time is printed at the end of its log. A whole `.ci/run` on a clean clone of revision
8fa6f7a took 3,667 s (61 minutes) on 8 cores, most of it in the seven lane runs side by side.
It reported every row as this README gives it, with `signoff/tia.toml` at SIGNOFF PASS, but
`signoff/piro.toml` failed its faults check: the common-mode hold fault stopped the afe bench at
ss_hot instead of failing its row (see the note on that fault). The fault was then changed, and
the afe bench on a patched copy ran to the end at both slow corners (58.3 dBohm at ss_hot, under
the row, and 66.1 dBohm at ss_cold). The faults check itself was started again but stopped
before it finished, so the fault's catch on this revision rests on those two bench runs.

![Channel loss](doc/plots/channel_loss.png) ![Eye at tt](doc/plots/eye_tt.png) ![Training at tt](doc/plots/training_tt.png) ![TIA layout](doc/plots/tia_layout.png)

## Tools

The project needs the machine's EDA image (ngspice 45, the SKY130 kit in `$PDK_ROOT`, Magic,
netgen and KLayout, Yosys with read_slang, Icarus Verilog and Verilator), g++ and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last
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
checks, `make layout` draws the TIA into `build/layout/`, `make pi-table-check` compares the fitted interpolator table with a full walk at tt,
`make lane CORNER=ss_cold` runs another corner, `make bench-NAME CORNER=tt` runs
one block bench, `make review` runs the review checks of the plan, `make budget` prints the noise and timing budget at each corner's figures, `make budget-plot` redraws `doc/plots/jitter_transfer.png`, `make signoff` runs the whole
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
| `piro/` | the fitting script (`python3 -m piro.fit lane`, `model`, `afe` and `noise`), its fits, measurement code and plots |
| `layout/` | the TIA drawn in Magic Tcl from the kit's device generators, and its picture's generator |
| `rtl/` | the logic in SystemVerilog, one module a file |
| `model/` | the real-number model of the lane in SystemVerilog |
| `train/` | the C training code |
| `verif/` | the Verilator bench of the logic around the model, the reset test and the logic's own checks |
| `budget/` | the noise and timing budget, its figures file per corner and the jitter-transfer model |
| `signoff/` | the configuration, the locked limits and the open items |
| `dev/` | the development deck's behavioural stand-ins, never used by sign-off |
| `tests/` | tests of the measurement and fitting code, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
