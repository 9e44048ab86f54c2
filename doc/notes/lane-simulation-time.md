# Lane simulation time

The lane bench runs the whole receiver on transistors, and ngspice evaluates every device at every
Newton iteration whether it switches or not. Its cost is the product of four figures: the time
points a ns, the iterations a point, the cost of one iteration (device loading and the matrix
factor, which grow with the device count and the matrix size) and the length of the run. The plan
gave the lane about 150 s of transient a corner. The first whole lane took 45 minutes of CPU at
tt for its 77 ns run, and in CI the lane runs took 45 to 63 minutes a corner side by side (ff_cold
the longest), so CI took 65 of its 120 minutes.

Every figure below is at tt on the schematic netlists, run under signoff's own start-up (its header
and .spiceinit, one thread a run) on the shared 8-core machine. CPU seconds move by about 15%
with the load that other runs put on the machine: the same data-path fit took 72 s and 82 s.

## Where the time goes

The lane mode now prints each run's CPU time, points and Newton iterations from ngspice's
`rusage` lines as it goes, and keeps them in `lane.json`. The levels were also run alone for 10 ns
from the lane's own deck (front end with the photocurrent, samplers clocked by 40 ps pulses on a
toggling input, clocking into 15 fF and 150 fF of MIM, deserializer on pulse inputs), with the
decoders already moved out of the leaves.

| Run | FETs | Equations | Points a ns | Iterations a point | CPU s a ns | ms an iteration |
|---|---|---|---|---|---|---|
| front end alone | 226 | 1,276 | 88 | 3.9 | 0.58 | 1.7 |
| samplers alone | 496 | 3,244 | 84 | 5.0 | 2.72 | 6.5 |
| clocking alone | 1,408 | 7,798 | 84 | 4.8 | 6.49 | 16.3 |
| deserializer alone | 1,172 | 6,579 | 55 | 4.0 | 3.39 | 15.2 |
| data-path fit (front end and samplers, clocks low), 20.8 ns | 722 | 4,518 | 102 | 3.9 | 3.95 | 9.8 |
| clock-path fit (clocking and samplers), 4.6 ns | 1,904 | 11,020 | 79 | 4.9 | 11.5 | 29.6 |
| lane at the default tolerance, 71.2 ns | 3,302 | 18,837 | 116 | 4.9 | 30.6 | 53.8 |

Points count accepted time points. The lane also rejected 1,651 points (17% of those tried).

The clocking level and the deserializer cost the most an iteration, because they hold most of the
devices and most of the matrix. The front end is cheap to evaluate but sets the most time points,
since the photocurrent's 40 ps edges and the equaliser keep its nodes moving. In the lane every
point pays for the whole matrix, so the time points of all levels add up (116 a ns) and one
iteration costs more than the four levels alone (53.8 ms against 39.7 ms, the factor growing
faster than the matrix).

## Levers

| Lever | Before | After | Run |
|---|---|---|---|
| static decoders out of the interpolators and slicers (448 FETs and 2,424 equations fewer) | clock-path fit at code 27: 14.8 s a ns, 37.5 ms an iteration | 11.5 s a ns, 29.6 ms an iteration | fit deck under the bench's header, 66f6450 (`ngspice -b`) against 22123f5 (in the lane run) |
| lane stops 8.5 clock periods after the last compared bit is sampled, in place of 12 periods after that bit ends at the slicer input | 77.04 ns | 71.2 ns | lane deck |
| clock-path fit stops one period after the skipped first 1.5 periods | 5.3 ns | 4.6 ns | fit deck |
| whole lane bench (decoders, stop, shorter fits) | about 3,130 s (lane transient about 2,850 s, 8,836 points) | about 2,420 s (lane transient 2,176 s, 8,286 points) | `signoff sim signoff/piro.toml lane --corner tt` at 66f6450 and at 22123f5 |

Both lane runs placed data code 27 and gave 0 errors in 127 bits at a latency of 10 bits, an eye
of 0.93 UI and 19.18 pJ a bit. The eye height was 407.19 mV before and 407.56 mV after. The CPU
totals are /usr/bin/time's user time for the whole command (3,321 s and 2,426 s), less the time of
the two other points of the bench at tt (50 uA and 3.2 Gb/s). Those were stopped during their
first fit so that each comparison ran one lane at a time, after about 190 s in the run before and
about 8 s in the run after. The run before has no ngspice statistics, so its lane figures come
from the log's data rows and the run's wall time.

The 448 FETs were static inverters and XOR gates (24 inverters in each interpolator and the trim
decoding in each slicer). They switch nothing, but each still cost loading and matrix work at
every iteration. The clock-path fit took the same 79 points a ns and 5.0 iterations a point before
and after, so the whole gain there is in the cost of an iteration. In the lane the cost of a point
went from about 0.32 s to 0.26 s.

## Tolerance

The tolerance options were checked on the whole lane deck at data code 27 (given through
`PIRO_DATA_CODE`, so each run had its own data-path fit at its own tolerance and no clock-path
fit) against a run at reltol 1e-4. A candidate is kept only with the same bits and an eye height
within 2% of that run.

| Options of the lane run | Lane CPU (s) | Points a ns | Iterations a point | Errors, bits | Eye height (mV) | Eye width (UI) |
|---|---|---|---|---|---|---|
| reltol 1e-4 | 4,571 | 254 | 5.1 | 0 in 127 | 407.04 | 0.93 |
| default (reltol 1e-3, trtol 7) | 2,176 | 116 | 4.9 | 0 in 127 | 407.56 | 0.93 |
| reltol 2e-3 | 1,633 | 97 | 5.0 | 0 in 127 | 407.46 | 0.9275 |
| reltol 2e-3, trtol 12 | 1,412 | 77 | 5.0 | 0 in 127 | 407.28 | 0.9275 |

The commands were `PIRO_DATA_CODE=27 signoff sim signoff/piro.toml lane --corner tt` in copies of
the project at 22123f5 whose lane deck carried the options line, and the default row is the run
above. Every run received the same 127 bits at a latency of 10 bits, and the eye heights lie
within 0.13% of the one at 1e-4. The lane run now takes reltol 2e-3, which cut it by 25%. The
further trtol 12 also met the check on the lane (35% less CPU), but it moved the clock-path edge by
5.5 ps (below), and the eye at the slow corners has less room than at tt, so it was not adopted.

The same options were tried on the clock-path fit deck at code 0, where clk_d0's measured edge
against the run at reltol 1e-4 (107 s) is the figure that places the code:

| Options of the clock-path fit | Transient CPU (s) | Points | clk_d0 edge minus the one at reltol 1e-4 (ps) |
|---|---|---|---|
| default | 43.1 | 344 | +1.1 |
| reltol 2e-3 | 33.6 | 282 | +0.4 |
| reltol 2e-3, trtol 12 | 33.3 | 239 | +5.5 |
| abstol 1e-10, chgtol 1e-13 | 26.5 | 226 | +5.7 |
| method gear | 60.1 | 481 | +0.4 |
| bypass 1 | 42.5 | 346 | +1.1 |

A larger trtol or abstol moves the edge by close to half a code step. In the data-path fits of the
lane runs above, reltol 2e-3 placed the sampling target 3.5 ps from the run at 1e-4, where the
default gave the same target to 1 ps, so the fits keep the default tolerance. The data-path fit
costs 30 s at 2e-3 against 82 s at the default.

## Tried and not adopted

- trtol 12 or abstol 1e-10 with chgtol 1e-13, for the clock-path edge above.
- The gear method (slower) and device bypass (no gain), on the clock-path fit.
- Fewer bits in the data-path fit (32 in place of 48) would save about 27 s but places the eye
  centre from half the bits. It was not run.
- KLU in place of Sparse 1.3 did not finish a clock-path fit in 10 minutes in an earlier run.

## Result and what is still open

The bench as it now stands (`signoff sim signoff/piro.toml lane --corner tt` at 4d47ee9, fits at
the default tolerance, lane at reltol 2e-3) took 2,180 s of CPU for the base point at tt: 95 s for
the data-path fit, 103 s for the two clock-path fits and 1,918 s for the lane. It gave 0 errors in
127 bits, an eye of 407.46 mV and 0.9275 UI and 19.19 pJ a bit at data code 27. The lane took the
same 97 points a ns and 5.0 iterations a point as in the tolerance check, where it cost 1,633 s, so
about 15% of the difference is the machine's load.

The slowest corner is still above the 30-minute aim. ff_cold at 858ae07 (the default tolerance on
the lane) took 2,816 s, of which 2,599 s were the lane's 71.2 ns at 126 points a ns and 5.4
iterations a point, and gave 0 errors, 284 mV and 0.98 UI at data code 5. With reltol 2e-3 cutting
its lane by a quarter, it would come to about 2,200 s (37 minutes). The clock-path fits (about
100 s) go once the model supplies the code through `PIRO_DATA_CODE`. The lane transient is about
90% of the bench, and what is left needs fewer time points a ns or a cheaper iteration without
touching the circuit. No such lever beyond the tolerance has been found. The bench at tt also runs
the 50 uA and 3.2 Gb/s points, each a whole lane of its own, which these figures leave out.

## At trained codes

The bench now takes its codes from training on the model and runs no fit on transistors before the
lane: the data-path and clock-path fits are gone, and the data-path delay for the measurements is
taken from the lane's own waveform. What is left is the model fit at the corner's point and the
lane transient. `signoff sim signoff/piro.toml lane --corner C` at each corner (1bc1de9, five
corners started together, so eight lanes and the helpers' decks shared the eight cores) gave:

| Corner | Model fit | Lane transient | Bench |
|---|---|---|---|
| tt | 84 s | 2,364 s | about 2,450 s |
| ss_hot | 82 s | 2,166 s | about 2,250 s |
| ss_cold | 86 s | 2,215 s | about 2,300 s |
| ff_cold | 133 s | 2,904 s | about 3,040 s |
| ff_hot | 68 s | 1,946 s | about 2,020 s |

The lane transients cost 15% to 25% more CPU than the same decks run with fewer neighbours
(1,849 s at tt and 2,493 s at ff_cold before), so part of the rise is the load. The slowest corner
is still above the 30-minute aim, and the lane transient is now about 95% of the bench.

Note that `signoff sim ... lane --corner C` also runs the 50 uA and 3.2 Gb/s points at that
corner, and each lane takes about 2.6 GB. Fifteen lanes started at once ran the machine out of
memory and the kernel stopped three of them (ff_hot and two stretch points), so ff_hot was run
again alone with `-j 1`.

With the TIA sized for noise and extracted (its 26-finger devices become one device a finger in
the extracted netlist) and the codes of the present training, the same runs at 7b6a89e took
2,783 s at tt and 2,946 s at ff_cold for the lane transient, and 107 s and 211 s for the model
fit, again with seven lanes and five model benches sharing the cores.

## KLU

The lane run now takes `.options reltol=2e-3 klu`, so its matrix is factored by KLU in place of
ngspice's default Sparse 1.3. The fits keep their `.option sparse`. Every point of the bench was
run once under KLU (e610711 with the options line of 15a0122, model fitted and trained afresh,
schematic netlists with the extracted TIA), and each lane log reads "Using KLU as Direct Linear
Solver". The command was `signoff sim signoff/piro.toml lane --corner C
--at iph_pp=P --at bit_rate=R -j 1 --out build/signoff/klu_NAME`, where the `--at` pair holds every
row of the bench at the one point (without it, each corner would also run the two stretch points).
The Sparse figures are the README's lane rows, from the runs at a3ba7e8 with the same circuits and
training code. KLU is kept at a point where the same trained codes come out, the lane receives the
same 127 bits with no error and the eye height stays within 2% of Sparse's there. It met this at
all seven points, with the eye heights within 0.31% of Sparse's, so every point of the bench runs
on KLU.

| Point | Trained CTLE / VGA / data / edge | Bit errors (Sparse, KLU) | Eye height, Sparse | Eye height, KLU | Change | Eye width, KLU | Energy, KLU | Sampling minus centre, KLU |
|---|---|---|---|---|---|---|---|---|
| tt | 15 / 0 / 23 / 8 | 0, 0 in 127 | 190.1 mV | 190.08 mV | -0.01% | 0.9125 UI | 21.98 pJ/bit | -13.9 ps |
| ss_hot | 13 / 0 / 9 / 120 | 0, 0 in 127 | 339.8 mV | 338.75 mV | -0.31% | 0.845 UI | 15.45 pJ/bit | -50.4 ps |
| ss_cold | 8 / 0 / 20 / 3 | 0, 0 in 127 | 547.0 mV | 546.59 mV | -0.07% | 0.755 UI | 12.27 pJ/bit | -49.8 ps |
| ff_cold | 15 / 0 / 98 / 81 | 0, 0 in 127 | 97.5 mV | 97.73 mV | +0.23% | 0.9075 UI | 33.11 pJ/bit | -18.4 ps |
| ff_hot | 15 / 0 / 96 / 79 | 0, 0 in 127 | 66.5 mV | 66.62 mV | +0.19% | 0.795 UI | 35.60 pJ/bit | -16.8 ps |
| tt, 50 uA pp (stretch) | 15 / 0 / 119 / 102 | 0, 0 in 127 | 112.9 mV | 112.88 mV | -0.02% | 0.975 UI | 21.72 pJ/bit | 0.5 ps |
| tt, 3.2 Gb/s (stretch) | 15 / 0 / 32 / 17 | 0, 0 in 127 | 170.0 mV | 169.97 mV | -0.02% | 0.8928 UI | 17.73 pJ/bit | -18.6 ps |

The model's eye came out as in the README at every point, since the model fit and training do not
see the lane's options. The eye widths and energies round to the README's figures, and the
sampling offsets lie within 0.6 ps of them.

### Run time

Note that ngspice 45 gives the times of its `rusage` lines (the analysis, load, factor and solve
times that the lane mode keeps in `lane.json`) as elapsed seconds, not CPU seconds. A small diode
ladder run beside the lanes took 65.4 s by ngspice's figure and 14.9 s of user CPU by
/usr/bin/time. The README's lane CPU column and the earlier tables of this note are these elapsed
figures, so they match CPU only where every run had a core of its own. The runs below shared the
eight cores with the other lanes of this comparison and with other benches at a load of 15 to 23, so
their elapsed figures are two to three times their CPU. The CPU column is the ngspice process's own
user and system time, read from /proc every 10 s while it ran.

| Point | Sparse, ngspice's time | KLU, ngspice's time | KLU, CPU | Points | Points a ns | Rejected | Iterations a point | Model fit CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 2,732 s | 3,557 s | 1,206 s | 7,105 | 99.8 | 1,333 | 4.97 | 341 s |
| ss_hot | 2,531 s | 3,067 s | about 1,060 s | 6,690 | 93.9 | 1,252 | 4.65 | 340 s |
| ss_cold | 2,568 s | 3,176 s | 1,105 s | 6,676 | 93.6 | 1,166 | 4.87 | 339 s |
| ff_cold | 3,308 s | 4,468 s | 1,478 s | 7,056 | 99.2 | 1,195 | 6.57 | 460 s |
| ff_hot | 2,684 s | 2,293 s | 1,084 s | 6,966 | 97.9 | 1,211 | 4.90 | 331 s |
| tt, 50 uA pp | 2,384 s | 2,042 s | 908 s | 6,052 | 85.0 | 670 | 4.83 | 327 s |
| tt, 3.2 Gb/s (55.6 ns) | 2,442 s | 1,921 s | 894 s | 5,924 | 106.5 | 758 | 4.77 | 270 s |

The sampling started after the ss_hot and ss_cold lanes were well under way. The ss_cold figure
is a reading of ps 15 s before its end, and the ss_hot one is extrapolated from a reading eight
minutes before its end. The Sparse runs at a3ba7e8 kept no counts of points and
iterations a corner. At tt the lane under Sparse took 97 points a ns and 5.0 iterations a point at
4d47ee9 (above, at other codes), against 99.8 and 4.97 under KLU now. In the KLU runs the factor
and solve took about 12% of the transient (tt: load 2,709 s, factor 324 s, solve 107 s of ngspice's time), where Sparse took
37% in the CI lane at tt.

To get CPU figures for both solvers, the first 6 ns of the lane deck at tt (the deck of the KLU
run above with its stop moved to 6 ns, run under signoff's .spiceinit) were run one after the other
under /usr/bin/time, once with `klu` and once with `sparse` on the options line:

| Solver | User and system CPU | Points | Rejected | Iterations | Load, factor, solve (ngspice's elapsed figures) |
|---|---|---|---|---|---|
| Sparse 1.3 | 233.5 s | 567 | 92 | 2,628 | 187 s, 81 s, 65 s |
| KLU | 121.5 s | 567 | 92 | 2,629 | 162 s, 19 s, 6 s |

The two runs took the same time points, so the saving is all in the cost of an iteration. Their
waveforms agree within 2.3 uV at in_p and in_n
and 50 uV at clk_d0. KLU needs 52% of Sparse's CPU for the same steps, which puts the Sparse lane at
about 2,300 CPU seconds at tt against 1,206 s under KLU.

The model fit took 339 s to 460 s of CPU a point, about a fifth of the bench now, and two thirds
of it is the CTLE's large-signal decks (about 110 s each). One of them (`ctle_large_c0`, eight CTLE
codes on the CTLE and the first VGA stages, from the tt run's fit) took 74.2 s of CPU under Sparse
and 95.1 s under KLU, with the same waveforms to 1 nV. The circuit is too small for KLU to gain, so
the fits stay on Sparse.

The whole bench (model fit, training on the model and the lane transient) took about 1,960 CPU
seconds at ff_cold, the slowest point: 460 s of model fit, 1,478 s of lane and under a minute of
training and measurement. Its elapsed time on the loaded machine was 96 minutes. The bench's
limit in the sign-off configuration is now 66 minutes, twice its CPU time, in place of 100. Note
that signoff applies the limit to elapsed time, so a lane run on a machine loaded two or three times
over can reach it.

The five lane benches were run again one after the other at 3f03090, each with
`signoff sim signoff/piro.toml lane --corner C -j 1 --at iph_pp=100e-6 --at bit_rate=2.5e9` under
/usr/bin/time, children included, on a machine that held six to eight other ngspice runs. The
whole bench took 505 s (tt), 494 s (ss_hot), 498 s (ss_cold), 768 s (ff_cold) and 524 s (ff_hot)
of CPU, with 100 to 145 s of model fit and 365 to 587 s of transient. That is within the 30 CPU
minutes of the goal at every corner. The earlier figures were read from /proc beside other runs.
Why the fit now takes 100 to 145 s of CPU against 339 to 460 s then was not traced. The trained
codes, bits and eye heights were those of CI's run of 9573189.
