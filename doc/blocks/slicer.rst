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

The input pair, the cross-coupled nfets and the switch nfets are low-Vt devices.
At ss_cold the input common mode is 0.79 V, and a standard nfet of the pair would
carry only a few microamps there.

Offset trim
-----------

The trim is a second, smaller pair (``XMtrp``, ``XMtrn``, 1.26 um low-Vt, a
quarter of the input pair) with its drains on ``xp`` and ``xn`` and its sources
on the same clocked tail. It acts like a scaled copy of the input, so it
resets with the latch every cycle and brings no node of its own that could keep
charge from the last decision. Its gates (``rp5``, ``rn5``) are held static by two
6-bit R-2R ladders of 50 kohm res_high_po units, one for each side, driven by
inverters from the trim lines. A bridge resistor of about 7 kohm between the two
ladder outputs divides their difference down to about +-0.12 V at full code while
the common mode stays at 63/128 of vdd, near the input common mode. A 35 fF MIM
capacitor on each gate holds it against kickback from the x nodes.

The code is 6-bit sign-magnitude. ``trim5`` high means a negative code, and a
positive code moves the threshold up (``q`` needs a larger ``in_p - in_n``). The
logic XORs each magnitude bit with ``trim5``, which turns the code into ones'
complement, and drives the result on ``lvl4`` .. ``lvl0``. The sign comes in
inverted on ``sign_b`` and drives the sixth (top) leg of each ladder. The two ladders get complementary bits, so the gate difference is
proportional to 2t + 1 for t = +0 .. +31 and to 2t - 1 for t = -0 .. -31. The 64
codes therefore give 64 evenly spaced thresholds, and +0 and -0 sit half a step
above and below the threshold the pair has on its own. For example, at tt the
threshold is 0.70 mV at +0, -0.55 mV at -0 and 7.89 mV at +4.

The ladders draw a static current from the supply (included in the power figure
below) and no current from ``vcm``, whose source in the lane is about 25 kohm.
The design failure note "Slicer offset trims that did not work" records the trims
that were tried before this one: devices switched onto the x nodes, MOS
capacitors on the d nodes and on the x nodes, and a poly resistor lever.

Calibration
-----------

When ``cal`` is high, series transmission gates disconnect the pair's gates from
``in_p`` and ``in_n``, and shunt gates tie both gates to ``vcm``. The other seven
slicers keep sampling live data, and the VGA sees the small off capacitance of the
series gates (about 1 fF) in place of the slicer's input.

The shunt gates are 1.68 um. With minimum shunts the code found with ``cal`` high
left up to 14.9 mV of offset in five mismatch samples at tt (mismatch bench
below). We think the latch's kickback then moved the gates during calibration much
more than the live input lets it move them in operation.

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
10 mV input that is from 359 ps after the edge to at least 1.6 ns + 232 ps. A
retimer clocked half a period (800 ps) after the slicer's edge therefore sees a
settled ``q`` with 441 ps of setup margin at ss_cold.

Figures
-------

Every figure below comes from the schematic (``blocks/slicer.sp``), run through
``signoff sim signoff/piro.toml BENCH --corner CORNER --out build/signoff/FOLDER``
with the trim at +0 unless a table says otherwise.
The input is driven through 300 ohm, the clock through 50 ohm with 40 ps edges,
``q`` is loaded by a retimer input (an inverter of 0.42/0.84 um) and 2 fF of wire,
and ``vcm`` comes from a self-biased inverter (0.872 V at tt, 0.789 V at ss_cold).

Decision time is the delay from ``clk`` at 50 % to ``q`` at 50 %, with the input
stepping to the given value either side of the slicer's own threshold
(bench ``slicer_decision``). The earlier column is the design before the new trim
(old trim bank, no x equalizer, minimum shunt gates).

======================================  =======  =======  ==============  ================
Figure                                  tt       ss_cold  tt, earlier     ss_cold, earlier
======================================  =======  =======  ==============  ================
decision, q rising, 1 mV (ps)           272      431      278             427
decision, q falling, 1 mV (ps)          219      384      223             356
decision, q rising, 10 mV (ps)          223      359      232             389
decision, q falling, 10 mV (ps)         172      287      180             315
decision, q rising, 100 mV (ps)         185      305      195             336
decision, q falling, 100 mV (ps)        133      232      143             261
input capacitance, reset phase (fF)     8.6      7.7      7.5             6.7
input capacitance, after decision (fF)  11.9     9.6      10.7            8.9
input capacitance, cal high (fF)        0.96     1.02     0.96            1.02
supply power at 625 MHz (uW)            140      117      110             86
======================================  =======  =======  ==============  ================

Input capacitance is taken at ``in_p`` from the reactive current at 1 GHz with
the clock held low, held high (latch decided) and with ``cal`` high
(bench ``slicer_cin``). Power is the slicer's own supply averaged over four
cycles while every decision flips ``q`` (bench ``slicer_power``). It does not
include the clock buffer's charge into the slicer's clock input.

Offset and trim (bench ``slicer_trim``). Each threshold is a bisection to 0.16 mV
on the second decision of a run, whose first edge sees +50 mV, or -50 mV for the
"after a zero" runs. The sweep covers every fourth code and the codes next to the
ends and to zero (-31, -28 .. -4, -1, -0, +0, +1, +4 .. +28, +31), and the step
figures are the threshold differences between neighbours of the sweep divided by
their code distance.

=============================================  ===========  ===========
Figure                                         tt           ss_cold
=============================================  ===========  ===========
threshold at -0 and +0, mean (mV)              0.08         0.16
mean step, -31 to +31 (mV)                     1.81         2.86
smallest and largest step in the sweep (mV)    1.25 / 1.93  2.03 / 3.23
threshold at +31 minus the mean above (mV)     57.0         89.3
threshold at -31 minus the mean above (mV)     -57.2        -90.9
monotonic over the 20 codes of the sweep       yes          yes
after a zero minus after a one, code +0 (mV)   -0.16        -0.31
after a zero minus after a one, code +31 (mV)  0            1.25
after a zero minus after a one, code -31 (mV)  0            1.25
=============================================  ===========  ===========

The bank this trim replaced moved the threshold by only -1.3 mV and +1.0 mV at
the ends of the code at tt, and was not monotonic.

Calibration against live data
-----------------------------

Bench ``review_r5_cal`` holds ``cal`` high while a PRBS7 pattern of +-150 mV at
2.5 Gb/s (40 ps edges, 300 ohm) drives ``in_p`` and ``in_n``. It runs the trim
search as the logic will (sign first, then magnitude from bit 4 down, each trial
counting the ones among six decisions), repeats it with the far side held still,
and then measures the threshold at the code found with ``cal`` low and the input
held still.

=========================================================  =======  =======
Figure                                                     tt       ss_cold
=========================================================  =======  =======
code found with live data                                  -0       -0
code found with the data held still                        -0       -0
largest gp - gn at a sampling edge, live data (mV)         0.001    0.050
largest gp - gn at a sampling edge, data held still (mV)   0.001    0.050
threshold at the code found with live data (mV)            -0.54    -0.44
threshold shift from live data (mV)                        0        0
=========================================================  =======  =======

Both searches end on the same code at both corners, and the latch inputs differ by at most 0.05 mV at the sampling edges with or without the live data, so the data leaves no trace on the result. With minimum shunt gates the kickback left on the latch inputs was 5.3 mV at ss_cold. The search ends on -0 here because the threshold at +0 lies within a step of zero, and the threshold then sits half a step below the untrimmed one.

Residual offset with mismatch
-----------------------------

Bench ``slicer`` (deck ``benches/slicer_offset.sp``) carries the row
``slicer_offset``. signoff runs it with the kit's mismatch models, one sample a
run. The deck measures the untrimmed threshold, runs the trim search with ``cal``
high as the logic will (sign first, then bit 4 down to bit 0, each trial three
clock cycles judged by the third decision) and then bisects the threshold with
``cal`` low to 0.25 mV over +-16 mV. It prints ``residual_offset_mv``, the
magnitude of that threshold, with ``untrimmed_offset_mv`` and ``trim_code``. Every
threshold is taken on the second decision of a run, as in bench ``slicer_trim``,
so that the latch has left the state of the operating point behind. Inputs, cal
and trim bits are changed with ``alter``, which needs no reset, and a sample takes
about 10 s.

The runs so far are five samples at each corner
(``signoff sim signoff/piro.toml slicer --corner CORNER --samples 5``):

=================================  ===========  ===========  ===========  ===========  ===========
Figure, over five samples          tt           ss_cold      ss_hot       ff_cold      ff_hot
=================================  ===========  ===========  ===========  ===========  ===========
untrimmed threshold, range (mV)    -30.5, 19.5  -33.5, 26.5  -30.5, 17.5  -31.5, 18.5  -30.5, 13.5
trim code found, range             -7, 18       -8, 13       -9, 22       -6, 14       -10, 19
residual offset, worst (mV)        8.4          9.1          9.1          7.6          6.6
=================================  ===========  ===========  ===========  ===========  ===========

These 25 samples meet the row, but without much margin. One full run of the row
at tt (30 samples, ``signoff sim signoff/piro.toml slicer --corner tt``) gave an
untrimmed threshold from -42.5 mV to 32.5 mV (sigma 18.1 mV), codes from -21 to
+27 and residuals up to 10.1 mV. One sample (untrimmed 26.5 mV, code -21,
trimmed -10.1 mV) misses the 10 mV row, and the next worst are 9.6 mV and 9.4 mV.

The residual is not the trim step (1.8 mV at tt, 2.9 mV at ss_cold) but the
difference between the offset seen with ``cal`` high and the offset seen with the
input live. With ``cal`` high the pair's gates are held through the shunt gates,
in operation through the series gates and the source, and we think the latch's
kickback meets a different, mismatched resistance in each case. Widening the
shunt gates from 0.42 um to 1.68 um brought the worst of five samples at tt from
14.9 mV down to 8.4 mV.

Open items
----------

* The residual offset with mismatch is up to 9.1 mV in the 25 samples run at
  five corners, against 10 mV, and one of 30 samples in a full run at tt misses
  the row at 10.1 mV. The other corners have not had a full run. The error comes
  from the kickback through the cal switches and the series gates
  (above). Wider series gates (1.26 um) cut the worst of five samples at tt from
  8.4 mV to 7.6 mV but raised the input capacitance after a decision to 13.9 fF,
  so they were not kept. Less kickback at its source, for example a neutralising
  capacitance on ``gp`` and ``gn``, is the next thing to try.
* The input capacitance after a decision is 11.9 fF at tt, above the 10 fF aim. The
  1.68 um shunt gates add about 1.1 fF of it, and the 5 um pair is needed for the
  ss_cold decision time.
* The trim step is 2.86 mV at ss_cold against 1.81 mV at tt, probably because
  the trim gates (63/128 of vdd, 0.84 V) sit 50 mV above the input common mode
  there, against 14 mV at tt. The range is then +-90 mV at ss_cold, more than
  needed, and the residual can reach half of the larger step.
* The fast corners have been run only through the mismatch bench.
