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
vdd, vss          supply     1.8 V nominal
================  =========  ======================================================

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

Open items
----------

* The trim step is 3.1 to 3.2 mV at the fast corners against 1.7 mV at the slow
  ones (bench ``slicer_trim``). A step that moves less over corners would bring
  the worst residual at ff_cold (5.9 mV) closer to the others.
* At ss_cold the threshold at codes +31 and -31 depends on the last decision by
  1.9 mV and 2.0 mV. The other codes of the sweep were not measured for this.
* The input capacitance after a decision is 11.1 fF at tt and 11.4 fF at
  ff_cold, above the 10 fF aim. The 5 um pair is needed for the ss_cold decision
  time.
* The neutralisers load each slicer's clock with up to 4.3 fF more. Only bench
  ``clk_buf_drive`` at tt was rerun with them (1.4 ps more delay into one
  slicer). The clocking skew and the lane have not been rerun with this slicer.
