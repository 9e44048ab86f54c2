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
that made each figure and says where a figure comes from the schematic alone. The datasheet
(`doc/datasheet.rst`) gives every figure of the specification per corner.

The lane runs at the codes that the real logic and the C training code find on the model fitted
at the same corner. Training probes each CTLE code with slice DAC A 4 steps (about 22 mV) above
the slice level and DAC B as far below, so two data slicers sit up and two down, and scores it
by half its error-free span. The best three codes within a step of the best score get a vertical scan, a
bisection of the slice level at their operating phase, and the code with the larger vertical
opening wins; a scan that reaches an end of the slice range ranks last. The slice level, a
common threshold offset on the four data slicers, is set to the winner's vertical centre. The
VGA code is the floor: the smallest code at which the eye stays open with the slice DACs 8 steps
(about 45 mV) either side of the slice level, after which one more vertical scan re-centres the
slice level. The middle of the winning span becomes the data offset. Training ends with 20 us at exactly four times the
clock rate from the lane bench's own data phase, and the transistor lane takes the CTLE and VGA
codes, the DCOC setting, the trims, the slice level and the edge code averaged around the circle over the last 64
words. The trained data and edge codes in the table below belong to the lane bench's
clock-to-data alignment, in which the first bit starts 125 ps before ck0's first 50% source
edge at 2.5 Gb/s (lane document, Stimulus). With the clocks started at 0 ns instead, the same
codes fail, with bit errors at the slow corners and ff_hot. On a chip the CDR finds the codes
for the alignment it meets. The lane figures come from one PRBS7 period, 127 bits compared at
each corner. A run of
127 bits shows that the lane works; it proves no low error rate. Each row is the lane bench in
the run of `.ci/run` on a clean clone of 7e03a28 (`signoff sim signoff/piro.toml lane --corner C
--at iph_pp=100e-6 --at bit_rate=2.5e9` gives the same), with the extracted TIA and the other
blocks' schematics, on the KLU solver. The model's eye is the same bits at the same codes and
instants on the model, without noise.

| Corner | Trained CTLE / VGA / slice level / data / edge | Bit errors | Bits | Eye height | Eye width | Energy | Model eye (error) | Sampling minus centre, transistors / model |
|---|---|---|---|---|---|---|---|---|
| tt | 11 / 0 / -1 / 56 / 41 | 0 | 127 | 277.0 mV | 0.98 UI | 21.8 pJ/bit | 283.7 mV (2.4%) | -21.4 / -22.6 ps |
| ss_hot | 13 / 0 / -3 / 40 / 26 | 0 | 127 | 297.6 mV | 0.91 UI | 15.2 pJ/bit | 304.6 mV (2.3%) | -31.8 / -31.9 ps |
| ss_cold | 13 / 0 / -7 / 18 / 3 | 0 | 127 | 296.5 mV | 0.81 UI | 11.0 pJ/bit | 274.5 mV (7.4%) | +7.7 / +5.5 ps |
| ff_cold | 11 / 1 / 0 / 37 / 21 | 0 | 127 | 150.9 mV | 0.94 UI | 32.9 pJ/bit | 156.6 mV (3.8%) | +6.1 / +3.2 ps |
| ff_hot | 6 / 1 / 0 / 37 / 21 | 0 | 127 | 118.1 mV | 0.65 UI | 35.3 pJ/bit | 140.3 mV (18.8%) | -19.9 / -22.7 ps |

Every lane run also prints, for each data slicer at its own instants, the lowest one, the highest
zero, the mean and its threshold at its trained trim and slice level (the slicer's characterised
threshold on transistors, the model's own on the model), and the opening against that threshold
and against zero (`doc/lane.rst`, Slicer openings). The table gives the worst data slicer of the
same runs. The threshold budget asks for an opening of 80% of the eye height against the
slicer's own threshold, and a goal in `signoff/parts/lane.toml` holds it at every corner. At
ss_cold the eye's centre lies 56 mV below zero, and the slice level of -7 puts the threshold at
-49.8 mV, which lifts the opening from 65.7% against zero to 99.3%. The threshold there comes
from the fit's single slicer; the samplers level showed a smaller shift at ss_cold, and with it
the opening would still be about 89% (listed in `signoff/pending`).

| Corner | Worst slicer | Lowest one / highest zero | Mean | Threshold | Opening against the threshold | Against zero | Model, against its threshold |
|---|---|---|---|---|---|---|---|
| tt | d0 | +140.3 / -139.5 mV | -55.7 mV | -7.63 mV | 263.8 mV (95.2%) | 274.9 mV (99.3%) | 98.4% |
| ss_hot | d3 | +132.5 / -168.9 mV | +51.9 mV | -14.28 mV | 293.6 mV (98.6%) | 265.0 mV (89.0%) | 96.7% |
| ss_cold | d0 | +97.5 / -209.0 mV | +82.3 mV | -49.77 mV | 294.4 mV (99.3%) | 194.9 mV (65.7%) | 90.7% |
| ff_cold | d2 | +74.3 / -76.6 mV | +3.0 mV | -5.69 mV | 141.9 mV (94.0%) | 148.6 mV (98.5%) | 92.1% |
| ff_hot | d2 | +47.8 / -70.2 mV | -2.2 mV | -5.12 mV | 105.9 mV (89.7%) | 95.7 mV (81.1%) | 92.3% |

The stretch points at tt come from the same run: at 50 uA peak to peak the lane trained to
CTLE 9 / VGA 0 and carried the period with 0 errors, a 154.3 mV eye of 0.97 UI, a model eye 2.3%
off and an opening of 94.6% against the threshold, and at 3.2 Gb/s it trained to CTLE 13 / VGA 0
with 0 errors, 209.3 mV, 0.98 UI, a model eye 2.7% off and 98.3%. With the vertical rule the
slow corners train to CTLE 13 rather than 15, where the ones no longer sink in a run, so the
eyes there are half as tall again as before, and the afe bench's bandwidth is 2.08 GHz (ss_hot)
and 2.66 GHz (ss_cold) against 1.6 GHz. The eye now spans 118.1 mV (ff_hot) to 297.6 mV
(ss_hot), a ratio of 2.52 against the factor of two that the design review asks for, since the
slow corners already sit at VGA 0 (listed in `signoff/pending`). The model's eye is 18.8% high
at ff_hot, the closest to the 20% of model_agreement, for the reason found at the process ends
(the TIA's pole drops in a run of zeros at fast hot silicon, `make review-r9-eye` at db7fb46,
review checks, R9, listed in `signoff/pending`). The DCOC loop was in its tracking setting at
every corner.

The real-number model is fitted at each corner from ngspice runs of the blocks, and the real logic
with the C training code brings the lane up on it. The soak sends PRBS31 at +100 ppm while
temperature sweeps -40 to 105 C and supply 1.71 to 1.89 V. Its figures are estimates from the
model, with 2.65 ps rms clock jitter, 1 mV rms slicer noise and 1.12 to 2.52 mV rms front-end
noise at the slicers, and about 1e7 bits can say nothing about error rates below about 1e-7.
Each row comes from the model bench in the whole sign-off run of `.ci/run` on a clean clone of
revision 7e03a28 (`signoff run signoff/piro.toml`). The bench brings the lane up at the
corner's own point before it fits the four drift points and runs the soak.

| Corner | Reset to trained | Soak errors | Soak bits | Retrains | Bench CPU |
|---|---|---|---|---|---|
| tt | 276.6 us | 0 | 10,150,176 | 0 | 17.8 min |
| ss_hot | 277.6 us | 0 | 10,150,144 | 0 | 14.8 min |
| ss_cold | 279.6 us | 0 | 10,150,144 | 0 | 14.7 min |
| ff_cold | 245.6 us | 0 | 10,150,144 | 0 | 15.4 min |
| ff_hot | 259.6 us | 0 | 10,150,144 | 0 | 15.5 min |

The training traces at tt, ss_hot and ss_cold are in `doc/plots/training_tt.png`.

| Figure | Value | Limit | Source |
|---|---|---|---|
| Logic bench, cases around the model | 0 failures of 23 at seed 1 (one to three each at seeds 2, 3, 4, 5 and 8 of seeds 1 to 8, see `signoff/pending`) | 0 | the logic bench in CI's run of 7e03a28, model |
| Outputs unknown after reset (Icarus) | 0 | 0 | same run |
| Logic synthesised to sky130_fd_sc_hd | 9,470 cells, 99,100 um2 | | `make rtl` at 0ee9715 (the logic with the SLICE register and the slice codes) |
| Logic routed by the stock OpenROAD flow | 0 violations, 0 antenna nets, 5% derate, setup +0.003 ns (slow) and +2.01 ns (fast), hold +0.23 ns (slow) and +0.10 ns (fast), 15,923 cells | 0 violations, 5%, 0 ns | the flow bench in CI's run of 7e03a28, routed with OpenRCX wires; the slow corner's setup slack is thin (+0.11 ns before the slice codes) |
| Slicer residual offset after trim, worst of 30 mismatch samples | 7.6 mV (ff_cold), 6.9 mV (ss_cold), 6.4 mV (ff_hot), 4.9 mV (tt), 4.4 mV (ss_hot) | 10 mV | the slicer bench in CI's run of 7e03a28, schematic, with the slice pair and the 2 um trim pair, and the benches' common mode from the chain's own CMFB block |
| Midband transimpedance, trained codes | 70.6 dBohm (ss_hot, CTLE 13 / VGA 0), 69.8 dBohm (ss_cold, 13 / 0) | 63 dBohm | afe bench in CI's run of 7e03a28, extracted TIA |
| Bandwidth, trained codes | 2.08 GHz (ss_hot), 2.66 GHz (ss_cold) | 1.6 GHz | same run |
| Input-referred noise to 2.5 GHz at 105 C, trained codes | 0.763 uA (ss, CTLE 13 / VGA 0), 0.772 uA (tt, 13 / 0), 0.384 uA (ff, 6 / 1) | 1.5 uA | noise bench in the same run, extracted TIA |
| TIA channel loss at 1.25 GHz against 100 MHz | -12.80 dB (tt, extracted TIA, the CTLE's divider as load) | -13 to -11 dB | `signoff run signoff/tia.toml` in CI's run of 9af7761 |
| TIA layout | DRC clean (KLayout deck and Magic), LVS matched, 1,140 um2 | | same run |
| Average photocurrent covered by the DCOC | limit flag's trips at 7.93 to 11.21 uA and 236.3 to 287.9 uA over the five corners; model trained at 20 and 200 uA at every corner | 20 to 200 uA | `make dcoc-range` at 9401015, model fitted on the extracted TIA (`doc/dcoc_range.rst`) |
| Front end under mismatch, 20 samples a corner | DC gain keeps its sign in every sample; at CTLE 15 / VGA 0, 3 of 20 at ss_cold leave the DCOC's range at 70 uA and 7 of 20 there fall below 63 dBohm; not rerun at the codes trained now (CTLE 13 at ss_cold), listed in `signoff/pending` | | `make frontend-mismatch` at 6212427, extracted TIA (`doc/frontend_mismatch.rst`) |
| Slice level: threshold shift of the data slicers | +-161 mV or more at every corner, 4.34 to 7.34 mV a step about zero (listed in `signoff/pending`) | about +-150 mV | `signoff sim signoff/piro.toml slicer_trim --corner C` at c73491c, schematic (`doc/blocks/slicer.rst`, Slice level) |
| Front end power, CTLE 8 / VGA 0 | 43.6 mW (tt), of which TIA and dummy 12.2 mW against the budget's 6 mW | | `frontend_ac` and `tia_ac` at tt, schematic, with the TIA sized for noise |
| Eye margin left at 1e-12 (budget) and CDR jitter transfer | see `doc/budget.rst`: 7.7 MHz bandwidth and 8.3 dB peaking at Kp = 1, Ki = 2^-6 and three words of loop latency | | `make budget`, from the figures files in `budget/`, written from CI's run of 9af7761 by `make budget-figures`, before the slice level changed the trained codes (not written again, listed in `signoff/pending`) |

At 105 C the two slow corners are the same point, and so are the two fast ones, so the noise
row has three distinct values. Rows that are not met are listed in `signoff/pending`, with their
reasons and their recorded attempts.

CI's wall time is printed at the end of its log. The run of `.ci/run` on a clean clone of 7e03a28,
with a read-only copy of the shared material beside it, an empty HOME and nothing else running
on the machine, took 2,586 s on 8 cores: the spec group of `signoff/piro.toml` 2,088 s (its flow
bench 3,594 CPU s), its four faults 437 s. Both configurations ended in SIGNOFF PASS. In
`signoff/piro.toml` all 23 rows and the five goals (the four fits' misfits and the worst data
slicer's opening against its own threshold) were met, and every planted fault was caught: the
logic's walk direction by the logic bench (16 failures), the common-mode hold by transimpedance
(60.3 dBohm at ss_cold), the MIM slip in the CTLE's divider by bandwidth (0.93 GHz at ss_hot)
and the DCOC's swapped sense by train_time (no bring-up). `make test` passed 349 tests. The run
before it, of 456c628, ended in SIGNOFF FAIL on the common-mode hold's fault, whose bench
printed no figure because training gave up with no CTLE code open at VGA 0; training now raises
the VGA code first (note on training with a weak input). `signoff run --release` was not run on
this revision; on 9af7761 it gave SIGNOFF PASS on both configurations.

![Channel loss](doc/plots/channel_loss.png) ![Eye at ss_hot](doc/plots/eye_ss_hot.png) ![Eye at ss_cold](doc/plots/eye_ss_cold.png) ![Margin scan](doc/plots/margin_scan.png) ![Training at tt](doc/plots/training_tt.png) ![Jitter transfer](doc/plots/jitter_transfer.png) ![TIA layout](doc/plots/tia_layout.png)

## Tools

The project needs the machine's EDA image (ngspice 45, the SKY130 kit in `$PDK_ROOT`, Magic,
netgen and KLayout, Yosys with read_slang, Icarus Verilog, Verilator, OpenROAD and the
OpenROAD-flow-scripts in `$FLOW_HOME`), g++ and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last
line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
list of open items, `signoff/pending`.

Two commands do all the set-up on a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, builds the logic's model and the drawn TIA, runs the whole lane on transistors at the typical corner and prints its figures (about 25 CPU minutes) |
| `make test` | installs the Python packages and runs the tests of the measurement code (pytest); one case builds the lane model under Verilator first where it is missing (about 40 s on a clean clone) |

Other targets: `make rtl` lints and synthesises the logic, `make rtl-timing` estimates its timing before placement, `make flow` runs it through the stock OpenROAD flow, `make reset-test` runs the reset
test in Icarus, `make model` builds the lane model with the logic and training code under
Verilator, `make logic-bench` runs the logic bench's cases, `make rtl-check` runs the logic's own
checks, `make layout` draws the TIA into `build/layout/`, `make pi-table-check` compares the fitted interpolator table with a full walk at tt,
`make lane CORNER=ss_cold` runs another corner, `make bench-NAME CORNER=tt` runs
one block bench (both stop on a model fit whose misfit passes its bound, where sign-off's runs print it as a failed figure), `make review` runs the review checks of the plan, `make review-r9-eye` runs the lane bench at the four process ends of temperature and supply that no locked corner holds and prints the model's eye against the transistors' (results in `doc/review_checks.rst`; 2,157 CPU s at db7fb46), `make review-r2-sweep` runs all 40 combinations of R2 at ss_cold and ff_hot (five decks a corner, 6 to 8 CPU minutes and 1.3 GB a deck at 8d164c4), `make crossed-corners` runs every leaf block's shortest bench at eight crossed corners outside the locked ones (results in `doc/crossed_corners.rst`; the front-end and equaliser benches took 3,126 CPU s over the eight crossings at d5aa473), `make crossed-linearity` runs the equaliser's linearity bench at each crossing, `make equalizer-linearity CORNER=C` prints the CTLE's input swing and the 1 dB compression of the CTLE and first two VGA stages, `make frontend-mismatch` runs the whole front end with 20 fixed-seed mismatch samples at the trained codes at ss_cold, tt and ff_hot (results in `doc/frontend_mismatch.rst`; 1,786 CPU s at 6212427), `make dcoc-range` fits the model and brings the lane up at 20 uA and 200 uA average at every corner and takes the front end's operating point there, and `make dcoc-sink` sweeps the DCOC sink against its limit comparator (results of both in `doc/dcoc_range.rst`), `make budget` prints the noise and timing budget at each corner's figures, `make budget-figures REVISION=R` writes the budget's figures files from the folder of a whole sign-off run of revision R, `make budget-plot` redraws `doc/plots/jitter_transfer.png`, `make signoff` runs the whole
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
| `piro/` | the fitting script (`python3 -m piro.fit lane`, `model`, `afe`, `noise` and `dcoc`), its fits, measurement code and plots |
| `layout/` | the TIA drawn in Magic Tcl from the kit's device generators, and its picture's generator |
| `rtl/` | the logic in SystemVerilog, one module a file |
| `flow/` | the logic's configuration, constraints and timing script for the stock OpenROAD flow |
| `model/` | the real-number model of the lane in SystemVerilog |
| `train/` | the C training code |
| `verif/` | the Verilator bench of the logic around the model, the reset test and the logic's own checks |
| `budget/` | the noise and timing budget, its figures file per corner and the jitter-transfer model |
| `signoff/` | the configuration, the locked limits and the open items |
| `dev/` | the development deck's behavioural stand-ins, never used by sign-off |
| `tests/` | tests of the measurement and fitting code, their inputs (`tests/cases/`) and the planted faults (`tests/faults/`) |
