Slicer
======

The slicer is a StrongARM latch followed by a NOR SR latch. While ``clk`` is low
the latch is reset: pfets pull ``dp`` and ``dn`` to vdd, nfets gated by an
inverted clock set ``xp`` and ``xn`` to about vdd - Vt, and a 1 um nfet between
``xp`` and ``xn`` makes the two equal. When ``clk`` rises, the tail turns on, the
input pair discharges ``xp`` and ``xn``, and the side with the higher gate pulls
its ``d`` node down first. The cross-coupled pair then finishes the decision. A
one (``in_p`` above ``in_n``) pulls ``dp`` low.

``dp`` and ``dn`` drive two inverters (``s`` and ``r``), and these set and reset a
NOR SR latch, so ``q`` and ``q_b`` keep the decision through the reset phase and
change only after the next rising edge. The inverters are there so that ``dp`` and
``dn`` see the same load whatever the latch holds. Driving a NAND latch straight
from ``dp`` and ``dn`` gave the slicer a memory of the previous bit, and so did
leaving ``xp`` and ``xn`` without a precharge device. The design failure note
"Slicer decisions that remembered the previous bit" has the runs. The nfet
precharge alone still left ``xp`` and ``xn`` at levels that depended on the last
decision (4.4 mV of memory at ss_cold), which the equalizer removes.

The input pair, the cross-coupled nfets, the switches and the neutralisers are low-Vt devices.
At ss_cold the input common mode is 0.83 V, close to the threshold of a standard
nfet there (see the note on the chain's low-Vt flavour).

Offset trim
-----------

The trim is a second, smaller pair (``XMtrp``, ``XMtrn``, 2 um low-Vt, 0.4 of
the input pair) with its drains on ``xp`` and ``xn`` and its sources
on the same clocked tail. It acts like a scaled copy of the input, so it
resets with the latch every cycle and brings no node of its own that could keep
charge from the last decision. Its gates (``rp5``, ``rn5``) are held static by two
6-bit R-2R ladders of 50 kohm res_high_po units, one for each side, driven by
inverters from the trim lines. A bridge resistor of about 12 kohm between the two
ladder outputs divides their difference down to about +-0.2 V at full code while
the common mode stays at 63/128 of vdd, near the input common mode. A 55 fF MIM
capacitor on each gate holds it against kickback from the x nodes. The pair was
1.26 um with 35 fF until the slice pair came in. The slice pair's current lowers
the integration gain, so every offset grew when referred to the input, and the
narrower trim ran out of range at ss_hot (the note "Sizing the slice pair").

The code is 6-bit sign-magnitude. ``trim5`` high means a negative code, and a
positive code moves the threshold up (``q`` needs a larger ``in_p - in_n``). The
logic XORs each magnitude bit with ``trim5``, which turns the code into ones'
complement, and drives the result on ``lvl4`` .. ``lvl0``. The sign comes in
inverted on ``sign_b`` and drives the sixth (top) leg of each ladder. The two ladders get complementary bits, so the gate difference is
proportional to 2t + 1 for t = +0 .. +31 and to 2t - 1 for t = -0 .. -31. The 64
codes therefore give 64 evenly spaced thresholds, and +0 and -0 sit half a step
above and below the threshold the pair has on its own. For example, at tt the
threshold is 0.86 mV at +0, -0.70 mV at -0 and 10.55 mV at +4.

The ladders draw a static current from the supply (included in the power figure
below) and no current from ``vcm``, whose source in the lane is about 25 kohm.
The design failure note "Slicer offset trims that did not work" records the trims
that were tried before this one: devices switched onto the x nodes, MOS
capacitors on the d nodes and on the x nodes, and a poly resistor lever.

Calibration
-----------

When ``cal`` is high, the series switches disconnect the pair's gates (``gp``,
``gn``) from ``in_p`` and ``in_n``, and the shunt switches tie both gates to
``vcm``. The other seven slicers keep sampling live data, and the VGA sees the
off capacitance of the series switches (0.63 fF at tt) in place of the slicer's
input. Both kinds of switch are low-Vt nfets of two fingers, 1.4 um in series and
1.68 um in shunt. There are no pfets beside them, because at the input common
mode a pfet_01v8 has 5 to 2,000 times the on-resistance of the nfet.

When ``clk`` rises, the tail falls and the input pair pulls about 120 mV of common
mode out of its gates, while the latch is still deciding. That charge comes back
through the series switch in operation and through the shunt switch during
calibration, and each switch has its own Vt. Without a remedy, each path adds
an offset of its own of a few mV, and the trim can't see the live one with
``cal`` high. It was the main part of the residual offset of the former design,
which reached 14.6 mV at ss_hot. Two neutralisers, ``XMnup`` and
``XMnun``, are 0.84 um low-Vt nfets with their gates on ``gp`` and ``gn`` and
their source and drain on ``clk``, and they give most of that charge back on the
same edge. With them, 30 mV on the Vt of one series switch moves the threshold
by at most 1.9 mV at the four corners run (tt, ss_hot, ss_cold, ff_hot). The
design failure note "Slicer offset trims that did not work" has the runs that
led here.

The neutralisers load the clock. At tt the slicer's clock input is 16.9 fF with
``clk`` low and 21.8 fF with it high, against 12.6 fF and 19.9 fF at revision
83b1dc2. These come from the reactive current at 1 GHz in a copy of bench
``slicer_cin`` that drives ``clk`` in place of ``in_p``, run with ngspice
directly, since no bench of the project prints them. The clock buffer's delay into
one slicer is 99.8 ps rising (bench ``clk_buf_drive``, tt), against 98.4 ps
when the same deck is run with the slicer of revision 83b1dc2.

Ports
-----

================  =========  ======================================================
Port              Direction  Function
================  =========  ======================================================
in_p, in_n        in         data input, common mode near the inverter trip point
clk               in         full-swing clock, decides on the rising edge
cal               in         high: input disconnected, latch inputs tied to vcm
vcm               in         common-mode reference used during calibration
q, q_b            out        decision, q = 1 when in_p > in_n at the rising edge
sign_b            in         inverted trim sign (trim5), 0 moves the threshold down
lvl4 .. lvl0      in         trim magnitude XOR trim5 (trim4 .. trim0 XOR trim5)
slp, sln          in         slice gates from the slice DAC, about vcm; sln above slp
                             raises the threshold
vdd, vss          supply     1.8 V nominal
================  =========  ======================================================

Slice level
-----------

The four data slicers share a threshold offset of their own, the slice level,
which training sets to the eye's vertical centre (the logic document has the
register and the vertical scan). It is carried by a third pair on the tail and
the x nodes, the slice pair (``XMslp``, ``XMsln``, 2.5 um low-Vt, half the input
pair). Its gates take a static difference from a slice DAC whose outputs sit at
the input common mode, so the slice pair works at the input pair's operating point
and the shift is the gate difference times a device ratio. Each gate reaches its
device through a half-size copy of the input's series switch (gate at vdd) and of
its neutraliser. The input pair's gates move with the kickback during a decision
by an amount that depends on the switch, and a slice gate held only by a capacitor
moved less, so that pair won by 1.4 to 1.7 times at ff_cold and 1.0 to 1.3
times at ss_cold. With the copies both pairs see the same network. A 140 fF MIM capacitor
on each of ``slp`` and ``sln`` holds the DAC side of the switch, as the chain's
output holds ``in_p``. The switches stay on when ``cal`` is high, so calibration
sees the DAC's code 0 and trims it out with the rest of the offset.

A full-size slice pair tracked better (a gain of 0.98 to 1.07 over the corners),
but it halved the integration gain and failed the offset row at ss_cold. The note
"Sizing the slice pair" has the runs. The half-size pair also draws current from
the x nodes, which is why the trim pair was widened to 2 um.

The slice DAC (``blocks/slice_dac.sp``) is two 6-bit R-2R ladders of the trim's
50 kohm units (subcircuit ``ladder6``, leg drivers included), a divider to a zero
point, and the zero point itself:

================  =========  ======================================================
Port              Direction  Function
================  =========  ======================================================
sign_b            in         ~s[5] of the slice level s in two's complement
lvl4 .. lvl0      in         s[4:0]
slp, sln          out        gate difference sln - slp of (2s + 1) steps
zero              out        zero point, the DAC's common mode, no shift
vdd, vss          supply     1.8 V nominal
================  =========  ======================================================

The lines carry s + 32 in offset binary. The p ladder's legs take its complement
and the n ladder's legs the code itself (driven from the p ladder's legs), so
``sln - slp`` is (2s + 1) vdd/64 before the divider. Codes 0 and -1 sit half a
step either side of zero, as the trim's +0 and -0 do. Each ladder output falls on
about 10 kohm to the zero point, which divides the swing to about +-300 mV of gate
difference at full code. The zero point is a diode-connected low-Vt inverter with
one finger of the CMFB's devices, so it sits at the chain's trip point, within
4 mV of ``vcm``, without loading ``vcm`` (a 25 kohm sense node in the lane) with
the ladders' common-mode current. Ladders and divider are one resistor flavour,
so the step moves only with vdd and with the slice pair's ratio.

The samplers level holds two DACs. DAC A drives ``slp`` and ``sln`` of d0 and d2,
DAC B those of d1 and d3, so the logic can move the two groups apart while a probe
runs. The edge slicers' slice gates sit at their DAC's zero point (e0 and e2 at
A's, e1 and e3 at B's), which gives them no shift and each DAC the same load
whatever its code. The lane's ports ``slice_a_4`` .. ``slice_a_0``,
``slice_sign_b_a`` and the same for ``_b`` carry the lines. Benches without a DAC
tie ``slp`` and ``sln`` to ``vcm``.

Timing of q
-----------

``q`` settles (50 % of vdd) one decision time after the rising edge of ``clk``
and holds until one decision time after the next rising edge, so it is valid for
1.6 ns less the difference between a slow and a fast decision. At ss_cold with a
10 mV input that is from 297 ps after the edge to at least 1.6 ns + 184 ps. A
retimer clocked half a period (800 ps) after the slicer's edge therefore sees a
settled ``q`` with 503 ps of setup margin at ss_cold.

Figures
-------

Every figure below comes from the schematic (``blocks/slicer.sp``), run through
``signoff sim signoff/piro.toml BENCH --corner CORNER -j 1 --out build/signoff/FOLDER``
at 20bcc63 with the trim at +0 unless a table says otherwise.
The input is driven through 300 ohm, the clock through 50 ohm with 40 ps edges,
and ``q`` is loaded by a retimer input (an inverter of 0.42/0.84 um) and 2 fF of wire.

Common mode of the benches
~~~~~~~~~~~~~~~~~~~~~~~~~~

In the lane the slicers' inputs and ``vcm`` sit at the trip point of the chain's
low-Vt inverters, and ``vcm`` itself is the sense node of the last VGA stage's
common-mode hold (block ``cmfb``). Every slicer bench therefore takes its common
mode from an instance of ``cmfb`` with its two sides tied together, and sets its
``vcm`` source and the input common mode to that node's operating point. The two
sides are tied because without the VGA outputs to hold them the cross inverters
pull them apart on their own mismatch.

Up to 40fe11a the benches took the common mode from a standard-Vt inverter of
1/2 um at L = 0.15 um, a flavour that the chain does not use. That put the slicer
42 mV below the lane at ss_cold and 89 mV above it at ff_hot:

=======  ==============  ===================  ==================
Corner   bench vcm (V)   standard-Vt (V)      lane's vcm (V)
=======  ==============  ===================  ==================
tt       0.853           0.872                0.851
ss_hot   0.845           0.868                0.842
ss_cold  0.832           0.789                0.831
ff_cold  0.863           0.881                0.864
ff_hot   0.866           0.954                0.865
=======  ==============  ===================  ==================

The bench column is ``vcm_v`` from the operating point of ``slicer_decision`` at
20bcc63 (``slicer_trim`` and ``review_r5_cal`` print the same values), without
mismatch. The standard-Vt column is the same bench at 40fe11a. The lane's column
is ``vcm_dc`` of bench ``frontend_ac`` at 20bcc63 (CTLE 8, VGA 0, DCOC loop closed,
``--schematic``, so with the TIA's schematic in place of its extraction), and the
bench now lies within 3.1 mV of it at every corner. The offset deck does not print
its common mode, and under mismatch each sample's ``cmfb`` moves it a little.

Decision, input capacitance and power
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Decision time is the delay from ``clk`` at 50 % to ``q`` at 50 %, with the input
stepping to the given value either side of the slicer's own threshold
(bench ``slicer_decision``). The last two columns are the same benches at
40fe11a with the standard-Vt common mode.

======================================  =====  ======  =======  =======  ======  ============  =================
Figure                                  tt     ss_hot  ss_cold  ff_cold  ff_hot  tt, std. Vt   ss_cold, std. Vt
======================================  =====  ======  =======  =======  ======  ============  =================
decision, q rising, 1 mV (ps)           267    347     363      213      242     264           392
decision, q falling, 1 mV (ps)          213    301     338      148      151     213           367
decision, q rising, 10 mV (ps)          217    289     297      164      179     215           322
decision, q falling, 10 mV (ps)         166    228     226      121      134     164           250
decision, q rising, 100 mV (ps)         178    239     258      136      151     177           269
decision, q falling, 100 mV (ps)        127    176     184      93       110     125           195
input capacitance, reset phase (fF)     8.0    7.7     7.4      8.0      8.0     8.0           8.0
input capacitance, after decision (fF)  11.1   9.8     9.1      11.4     11.2    11.0          10.4
input capacitance, cal high (fF)        0.63   0.67    0.66     0.59     0.60    0.63          0.66
supply power at 625 MHz (uW)            138    124     118      158      169     139           115
======================================  =====  ======  =======  =======  ======  ============  =================

Input capacitance is taken at ``in_p`` from the reactive current at 1 GHz with
the clock held low, held high (latch decided) and with ``cal`` high
(bench ``slicer_cin``). Power is the slicer's own supply averaged over four
cycles while every decision flips ``q`` (bench ``slicer_power``). It does not
include the clock buffer's charge into the slicer's clock input.

At ss_cold the higher common mode gives the input pair more overdrive, so the
slicer decides a 10 mV input 25 ps sooner and a 1 mV input 29 ps sooner than
with the standard-Vt common mode, and the input capacitance after a decision
falls from 10.4 fF to 9.1 fF. At the other corners the decision times and input
capacitances moved by about 6% at most (9.2 fF to 9.8 fF after a decision at ss_hot,
from the same benches at 40fe11a).

Offset and trim
~~~~~~~~~~~~~~~

Bench ``slicer_trim`` finds each threshold by a bisection to 0.16 mV on the
second decision of a run, whose first edge sees +50 mV, or -50 mV for the "after
a zero" runs. The sweep covers every fourth code and the codes next to the ends
and to zero (-31, -28 .. -4, -1, -0, +0, +1, +4 .. +28, +31), and the step
figures are the threshold differences between neighbours of the sweep divided by
their code distance. The last two columns are revision a6c7e37, whose slicer and
bench are those of 40fe11a, with the standard-Vt common mode.

=============================================  ===========  ===========  ===========  ===========  ===========  ============  =================
Figure                                         tt           ss_hot       ss_cold      ff_cold      ff_hot       tt, std. Vt   ss_cold, std. Vt
=============================================  ===========  ===========  ===========  ===========  ===========  ============  =================
threshold at -0 and +0, mean (mV)              0.08         0.23         -0.08        0.00         0.08         0.08          0.31
mean step, -31 to +31 (mV)                     2.47         1.72         1.69         3.18         3.13         2.23          2.49
smallest and largest step in the sweep (mV)    1.56 / 2.71  1.25 / 1.82  1.25 / 1.87  2.34 / 3.49  2.19 / 3.33  1.56 / 2.45   1.72 / 2.97
threshold at +31 minus the mean above (mV)     77.8         54.2         52.5         100.2        98.6         70.3          78.2
threshold at -31 minus the mean above (mV)     -78.0        -54.4        -54.2        -100.4       -98.8        -70.5         -78.5
monotonic over the 20 codes of the sweep       yes          yes          yes          yes          yes          yes           yes
after a zero minus after a one, code +0 (mV)   -0.16        -0.47        0.16         0            -0.16        -0.16         -0.63
after a zero minus after a one, code +31 (mV)  0            -0.31        1.87         0.16         0            0             -0.31
after a zero minus after a one, code -31 (mV)  0            -0.31        2.03         0.16         0            0             -0.31
=============================================  ===========  ===========  ===========  ===========  ===========  ============  =================

The trim pair's gates sit near 63/128 of vdd whatever the input does, while the
input pair's overdrive follows the common mode, so the step grew where the common
mode fell (tt) and shrank where it rose (ss_cold). With the chain's own common
mode the step is 1.7 mV at the slow corners and 3.1 to 3.2 mV at the fast ones.
The range at ss_cold (+52.5 mV and -54.2 mV) still covers every untrimmed
threshold of the mismatch runs below (at most 30.5 mV in size there). At ss_cold
the ends of the code now keep about 2 mV of the last decision. The bank
this trim replaced moved the threshold by only -1.3 mV and +1.0 mV at the ends of
the code at tt, and was not monotonic.

Calibration against live data
-----------------------------

Bench ``review_r5_cal`` holds ``cal`` high while a PRBS7 pattern of +-150 mV at
2.5 Gb/s (40 ps edges, 300 ohm) drives ``in_p`` and ``in_n``. It runs the trim
search as the logic will (sign first, then magnitude from bit 4 down, each trial
counting the ones among six decisions), repeats it with the far side held still,
and then measures the threshold at the code found with ``cal`` low and the input
held still. The last two columns are revision a6c7e37 with the standard-Vt
common mode.

=========================================================  =====  ======  =======  =======  ======  ============  =================
Figure                                                     tt     ss_hot  ss_cold  ff_cold  ff_hot  tt, std. Vt   ss_cold, std. Vt
=========================================================  =====  ======  =======  =======  ======  ============  =================
code found with live data                                  -0     -0      -0       -0       -0      -0            -0
code found with the data held still                        -0     -0      -0       -0       -0      -0            -0
largest gp - gn at a sampling edge, live data (mV)         0.010  0.108   0.188    0.048    0.028   0.002         0.063
largest gp - gn at a sampling edge, data held still (mV)   0.010  0.109   0.188    0.048    0.028   0.002         0.063
threshold at the code found with live data (mV)            -0.73  -0.34   -0.15    -1.12    -1.03   -0.73         -0.54
threshold shift from live data (mV)                        0      0       0        0        0       0             0
=========================================================  =====  ======  =======  =======  ======  ============  =================

Both searches end on the same code at every corner, and the latch inputs differ
by at most 0.19 mV at the sampling edges with or without the live data, so the
data leaves no trace on the result. With minimum shunt gates the kickback left
5.3 mV on the latch inputs at ss_cold. The search ends on -0 here because the
threshold at +0 lies within a step of zero, and the threshold then sits half a
step below the untrimmed one.

Residual offset with mismatch
-----------------------------

Bench ``slicer`` (deck ``benches/slicer_offset.sp``) carries the row
``slicer_offset``. signoff runs it with the kit's mismatch models, one sample a
run. The deck measures the untrimmed threshold, runs the trim search with ``cal``
high as the logic will (sign first, then bit 4 down to bit 0, each trial three
clock cycles judged by the third decision) and then bisects the threshold with
``cal`` low to 0.25 mV over +-16 mV. It prints ``residual_offset_mv``, the
magnitude of that threshold, with ``untrimmed_offset_mv``, ``trim_code`` and the
signed ``trimmed_offset_mv``. Every threshold is taken on the second decision of
a run, as in bench ``slicer_trim``, so that the latch has left the state of the
operating point behind. Inputs, cal and trim bits are changed with ``alter``,
which needs no reset. The 30 samples of a corner take 104 to 112 CPU s on one
core.

The full row was run at every corner with 30 samples
(``signoff sim signoff/piro.toml slicer --samples 30 --corner CORNER -j 1``) on the
schematic at 20bcc63. Mean and standard deviation are those of the signed
trimmed threshold over the 30 samples, since one run of the deck sees only one
sample:

=================================  ===========  ===========  ===========  ===========  ===========
Figure, over 30 samples            tt           ss_hot       ss_cold      ff_cold      ff_hot
=================================  ===========  ===========  ===========  ===========  ===========
untrimmed threshold, range (mV)    -38.5, 31.5  -34.5, 28.5  -30.5, 24.5  -42.5, 37.5  -42.5, 35.5
trim code found, range             -12, 17      -17, 22      -14, 21      -9, 13       -10, 14
trimmed threshold, mean (mV)       -0.26        -0.05        0.07         -0.38        -0.42
trimmed threshold, std. dev. (mV)  1.69         1.09         1.56         2.65         1.83
residual offset, worst (mV)        4.4          2.4          3.4          5.9          4.9
sample with the worst residual     21           21           29           19           21
worst residual, standard-Vt        3.9          2.1          3.4          5.6          3.6
worst residual, revision 83b1dc2   10.6         14.6         13.9         8.4          7.6
=================================  ===========  ===========  ===========  ===========  ===========

The standard-Vt row is the same command on the schematic of a6c7e37, and the
83b1dc2 row is the design before the neutralisers. Every corner meets the 10 mV
row. The samples are not the same draws as those of a6c7e37, because the
reference now holds eight transistors and two resistors in place of two
transistors, and every device draws its own mismatch. The two rows can therefore
be compared only as worst cases.

Before the neutralisers the mean was already within 1.2 mV of zero at every
corner, and the spread (standard deviation 4.2 mV to 6.8 mV) came from the Vt of
the series and shunt switches, as described under Calibration. What is left is
about one trim step, which the search can leave between the code it finds and the
threshold, and the kick that the neutralisers don't cancel at the fast corners.
The largest residuals are at the fast corners, where the step is largest (3.2 mV
at ff_cold and 3.1 mV at ff_hot in bench ``slicer_trim``). The step can also be
estimated from the mismatch runs as the untrimmed minus the trimmed threshold
over the code, for the samples whose code is at least 6 in size. That gives
2.3 mV at tt, 1.7 mV at ss_hot, 1.5 mV at ss_cold, 3.3 mV at ff_cold and 3.1 mV
at ff_hot, close to the bench.

Figures with the slice pair
---------------------------

The tables above are the slicer before the slice pair (20bcc63). The figures
below come from the slicer and slice DAC of c73491c (half-size slice pair, 2 um
trim pair, 10 um divider), run on the schematic through
``signoff sim signoff/piro.toml BENCH --corner CORNER -j 1 --out build/signoff/FOLDER``.
The columns "before" repeat the figures of 20bcc63.

Bench ``slicer_trim`` now also sweeps the slice level at trim +0 with both
decisions at the input under test (the note "Sizing the slice pair" says why),
while the trim sweep runs with the slice gates at the DAC's zero point. The gate
step is ``sln - slp`` per code from an operating point of the DAC alone, at its
ends. The step figures are the threshold differences over code distance, "mean"
from -32 to +31 and "middle" from -8 to +8.

=========================================  ========  ========  ========  ========  ========
Figure                                     tt        ss_hot    ss_cold   ff_cold   ff_hot
=========================================  ========  ========  ========  ========  ========
DAC gate step, operating point (mV)        10.03     9.50      9.54      10.56     10.52
zero point minus vcm (mV)                  1.5       3.0       3.7       -0.1      -0.2
threshold at slice level -32 (mV)          -173.7    -238.2    -161.2    -212.1    -216.6
threshold at -16 (mV)                      -80.9     -74.1     -115.7    -99.8     -103.4
threshold at -8 (mV)                       -36.6     -31.6     -51.8     -46.2     -48.4
threshold at -1 (mV)                       -0.55     -0.86     -1.33     -0.39     -0.55
threshold at 0 (mV)                        3.05      1.95      1.48      4.30      4.30
threshold at +8 (mV)                       44.6      37.9      65.7      56.5      58.5
threshold at +16 (mV)                      88.8      83.2      120.4     109.6     113.4
threshold at +31 (mV)                      177.4     238.5     161.5     216.5     220.7
slice step, mean (mV)                      5.57      7.57      5.12      6.80      6.94
slice step, middle (mV)                    5.08      4.34      7.34      6.42      6.68
smallest and largest step (mV)             3.6/5.9   2.8/13.4  1.7/8.0   4.7/7.3   4.8/7.3
monotonic over the sweep                   yes       yes       yes       yes       yes
trim step, mean (mV), before               2.47      1.72      1.69      3.18      3.13
trim step, mean (mV)                       4.32      2.94      2.65      5.79      5.74
trim range at +31 (mV)                     136.0     92.6      77.7      182.4     180.7
after a zero minus after a one, +0, (mV)   -0.31     -0.94     -0.94     0         -0.12
=========================================  ========  ========  ========  ========  ========

The slice level reaches +-161 mV or more at every corner. Around zero the step is
4.3 mV (ss_hot) to 7.3 mV (ss_cold), a spread of 1.69 against the gate step's
1.11, and the ends bend in opposite ways at the two slow corners: at ss_cold the
threshold flattens beyond +-16 (1.7 mV a step at the ends), at ss_hot it
steepens (13.4 mV a step between -24 and -16). The slice pair's gate runs to
+-150 mV about the common mode there, and at 1.71 V the input path's own switch
no longer follows as it does near zero. The fit therefore characterises the
slice level at -32, -16, -8, -1, 0, +8, +16 and +31, and the lane interpolates
between them. The half-size pair tracks worse than the full-size one did (gain
0.98 to 1.07), which failed the offset row. The DAC's own step from -1 to 0 is
0.71 of its others (the ladders' major carry, as in the trim).

The rest of the slicer's figures, with the slice gates on ``vcm``:

=============================================  ===========  ===========  ===========  ===========  ===========
Figure, this design (before)                   tt           ss_hot       ss_cold      ff_cold      ff_hot
=============================================  ===========  ===========  ===========  ===========  ===========
decision, q rising, 1 mV (ps)                  262 (267)    339 (347)    336 (363)    218 (213)    256 (242)
decision, q falling, 1 mV (ps)                 219 (213)    307 (301)    344 (338)    149 (148)    150 (151)
decision, q rising, 10 mV (ps)                 219 (217)    289 (289)    288 (297)    168 (164)    184 (179)
decision, q falling, 10 mV (ps)                169 (166)    230 (228)    220 (226)    123 (121)    136 (134)
decision, q rising, 100 mV (ps)                180 (178)    239 (239)    253 (258)    138 (136)    154 (151)
decision, q falling, 100 mV (ps)               129 (127)    177 (176)    180 (184)    96 (93)      113 (110)
input capacitance, reset phase (fF)            8.15 (8.0)   7.79 (7.7)   7.44 (7.4)   8.15 (8.0)   8.11 (8.0)
input capacitance, after decision (fF)         11.08 (11.1) 9.78 (9.8)   9.09 (9.1)   11.38 (11.4) 11.21 (11.2)
input capacitance, cal high (fF)               0.63 (0.63)  0.67 (0.67)  0.66 (0.66)  0.59 (0.59)  0.60 (0.60)
supply power at 625 MHz (uW)                   149 (138)    134 (124)    127 (118)    169 (158)    185 (169)
code found with live data (review_r5_cal)      -0 (-0)      -0 (-0)      -0 (-0)      -0 (-0)      -0 (-0)
threshold at that code (mV)                    -1.32        -0.54        -0.05        -2.00        -1.90
threshold shift from live data (mV)            0 (0)        0 (0)        0 (0)        0 (0)        0 (0)
untrimmed threshold, 30 samples (mV)           -57.5, 62.5  -51.5, 57.5  -41.5, 44.5  -68.5, 75.5  -71.5, 78.5
trim code found, range                         -13, 14      -17, 19      -13, 16      -11, 12      -13, 13
trimmed threshold, std. dev. (mV)              2.38 (1.69)  2.11 (1.09)  3.45 (1.56)  3.44 (2.65)  2.97 (1.83)
residual offset, worst of 30 (mV)              4.9 (4.4)    4.4 (2.4)    6.9 (3.4)    7.6 (5.9)    6.4 (4.9)
=============================================  ===========  ===========  ===========  ===========  ===========

The slicer row (10 mV) holds at every corner, with less margin than before. The
slice pair's current lowers the integration gain, so the spread of the untrimmed
threshold grew by about 1.6 (sigma 27.0 mV at tt against 17.0 mV) and the part
of the offset that calibration can't see grew with it. The wider trim keeps
every sample within its range (at most 19 of 31 codes). The slice DAC adds about
124 uA at tt and 192 uA at ff_hot to the supply for each DAC (operating point of
the DAC alone), about 0.18 pJ a bit for the two at tt. The lane at ss_cold with
the trained slice level is in the lane's document.

Open items
----------

* The slice step around zero runs from 4.3 mV (ss_hot) to 7.3 mV (ss_cold), and
  its ends bend in opposite ways at the two slow corners. The model takes one
  mean step a corner (``slice_step_mv``), so at the slow corners its threshold
  at a slice level beyond about +-8 differs from the transistors'. A full-size
  slice pair tracked within 7% but failed the offset row. Keeping it would need
  the integration gain won back first.
* At ss_cold the shift from slice level 0 to -6 is -38.9 mV in bench
  ``slicer_trim`` (one slicer, input held through both decisions) and -26.1 mV
  in the samplers level with both DACs, all eight slicers clocked together and a
  first edge at +50 mV (a deck of the slicer_trim kind, not committed). At -16
  that deck found no threshold above -250 mV at ss_cold, against -115.7 mV in
  the bench, so its first edge's step, which the input switch follows slowly at
  ss_cold, is a likely part of the difference. At tt the two agree within 1 mV
  at -6 and 2.3 mV at -16. Which shift the lane sees at ss_cold is open.
* The trim step is now 4.3 mV at tt and 5.7 to 5.8 mV at the fast corners
  (2.6 to 2.9 mV at the slow ones), and the worst residual offset is 7.6 mV
  (ff_cold) against 10 mV.
* At ss_cold the threshold at trim codes +31 and -31 depends on the last
  decision by 10.5 mV, since the codes now reach +-78 to +-89 mV and the first
  edge of the sweep is +-50 mV. At code +0 the memory is -0.94 mV at both slow
  corners (+0.16 and -0.47 mV before the slice pair).
* The input capacitance after a decision is 11.1 fF at tt and 11.4 fF at
  ff_cold, above the 10 fF aim. The 5 um pair is needed for the ss_cold decision
  time.
* The neutralisers load each slicer's clock with up to 4.3 fF more, and the
  slice pair's neutralisers with 0.42 um more. Only bench ``clk_buf_drive`` at tt
  was rerun with the first ones (1.4 ps more delay into one slicer). The clocking
  skew has not been rerun with this slicer.
