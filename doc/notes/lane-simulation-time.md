# Lane simulation time

The plan gave the lane about 150 s of transient a corner. The first whole lane on transistors
at tt took 45 minutes of CPU for its 77 ns run, and the fits before it another 10 minutes.

Cause: the lane holds about 3,500 kit transistors (front end 260, slicers 540, clocking 1,600,
deserializer 1,170), and every one of them is evaluated at every Newton iteration, whether it
switches or not. A clock-path fit with the clocking level alone (about 960 transistors) showed
13 ms of device loading and 5 ms of matrix factoring per iteration, about 4.8 iterations per
time point, and 80 to 170 time points per ns, because eight clock phases, the slow-edged
interpolator cores and the slicers keep some node moving at almost every instant. The two
interpolator cores (376 transistors each) and the eight demultiplexers (123 each) are the
largest parts.

What was changed: the time-step cap went from 10 ps to 50 ps, ngspice keeps only the probed
waveforms, the data-path fit runs 48 bits instead of the whole pattern, the clock-path fit runs
three clock periods and refines the code only when it is two steps or more away, and the lane
stops three words after the last compared bit. What was measured and not adopted: a relative
tolerance of 2e-3 with trtol 12 cut a clock-path fit from 63 s to 40 s, and KLU in place of
Sparse 1.3 did not finish the same fit in 10 minutes.

Still open: with the present slicer (135 transistors with its trim ladders) the lane runs took 45
to 63 minutes side by side in CI, ff_cold the longest, and CI took 65 minutes against its
30-minute aim. The lane bench's minutes are set to 100. Fewer transistors in the interpolator and
the demultiplexer are the next step.
