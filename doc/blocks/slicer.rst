Slicer
======

The slicer is a StrongARM latch followed by a NOR SR latch. While ``clk`` is low
the latch is reset: pfets pull ``dp`` and ``dn`` to vdd, and nfets gated by an
inverted clock set ``xp`` and ``xn`` to about vdd - Vt. When ``clk`` rises, the
tail turns on, the input pair discharges ``xp`` and ``xn``, and the side with the
higher gate pulls its ``d`` node down first. The cross-coupled pair then finishes
the decision. A one (``in_p`` above ``in_n``) pulls ``dp`` low.

``dp`` and ``dn`` drive two inverters (``s`` and ``r``), and these set and reset a
NOR SR latch, so ``q`` and ``q_b`` keep the decision through the reset phase and
change only after the next rising edge. The inverters are there so that ``dp`` and
``dn`` see the same load whatever the latch holds. Driving a NAND latch straight
from ``dp`` and ``dn`` gave the slicer a memory of the previous bit, and so did
leaving ``xp`` and ``xn`` without a precharge device. The design failure note
"Slicer decisions that remembered the previous bit" has the runs.

The input pair, the cross-coupled nfets and the switch nfets are low-Vt devices.
At ss_cold the input common mode is 0.79 V, and a standard nfet of the pair would
carry only a few microamps there.

Calibration
-----------

When ``cal`` is high, series transmission gates disconnect the pair's gates from
``in_p`` and ``in_n``, and shunt gates tie both gates to ``vcm``. The other seven
slicers keep sampling live data, and the VGA sees the small off capacitance of the
series gates (about 1 fF) in place of the slicer's input.

Offset trim
-----------

The trim is a 6-bit sign-magnitude code. ``trim5`` high moves the threshold down.
Each side of the latch has a bank of low-Vt devices with their gates on ``vcm``
and their drains on ``xp`` or ``xn``. A bit switch connects a device's source to
the bank node and a sign switch connects the bank node to the tail, so only one
bank is active at a time. Bits 2 to 4 are one device each, 0.42, 0.84 and 1.68 um
wide at 0.5 um length, and bits 1 and 0 are stacks of two and four 0.42 um devices.
As the figures below show, this bank moves the threshold far too little.

Ports
-----

================  =========  ======================================================
Port              Direction  Function
================  =========  ======================================================
in_p, in_n        in         data input, common mode near the inverter trip point
clk               in         full-swing clock, decides on the rising edge
cal               in         high: input disconnected, latch inputs tied to vcm
vcm               in         common-mode reference used during calibration and by the trim
q, q_b            out        decision, q = 1 when in_p > in_n at the rising edge
trim5             in         trim sign, 1 moves the threshold down
trim4 .. trim0    in         trim magnitude, 0 to 31
vdd, vss          supply     1.8 V nominal
================  =========  ======================================================

Timing of q
-----------

``q`` settles (50 % of vdd) one decision time after the rising edge of ``clk``
and holds until one decision time after the next rising edge, so it is valid for
1.6 ns less the difference between a slow and a fast decision. At ss_cold with a
10 mV input that is from 389 ps after the edge to at least 1.6 ns + 261 ps. A
retimer clocked half a period (800 ps) after the slicer's edge therefore sees a
settled ``q`` with 400 ps of setup margin at ss_cold.

Figures
-------

Every figure below comes from the schematic (``blocks/slicer.sp``), run through
``signoff sim signoff/piro.toml BENCH --corner CORNER --out build/signoff/FOLDER``.
The input is driven through 300 ohm, the clock through 50 ohm with 40 ps edges,
``q`` is loaded by a retimer input (an inverter of 0.42/0.84 um) and 2 fF of wire,
and ``vcm`` comes from a self-biased inverter (0.872 V at tt, 0.789 V at ss_cold).

Decision time is the delay from ``clk`` at 50 % to ``q`` at 50 %, with the input
stepping to the given value either side of the slicer's own threshold
(bench ``slicer_decision``).

======================================  =======  =======
Figure                                  tt       ss_cold
======================================  =======  =======
decision, q rising, 1 mV (ps)           278      427
decision, q falling, 1 mV (ps)          223      356
decision, q rising, 10 mV (ps)          232      389
decision, q falling, 10 mV (ps)         180      315
decision, q rising, 100 mV (ps)         195      336
decision, q falling, 100 mV (ps)        143      261
input capacitance, reset phase (fF)     7.5      6.7
input capacitance, after decision (fF)  10.7     8.9
input capacitance, cal high (fF)        0.96     1.02
supply power at 625 MHz (uW)            110      86
======================================  =======  =======

Input capacitance is taken at ``in_p`` from the reactive current at 1 GHz with
the clock held low, held high (latch decided) and with ``cal`` high
(bench ``slicer_cin``). Power is the slicer's own supply averaged over four
cycles while every decision flips ``q`` (bench ``slicer_power``). It does not
include the clock buffer's charge into the slicer's clock input.

Offset and trim (bench ``slicer_trim``, thresholds by bisection to 0.1 mV, the
first edge seeing -50 mV or +50 mV before the decision under test):

=========================================  =======  =======
Figure                                     tt       ss_cold
=========================================  =======  =======
threshold at code 0, after a one (mV)      0.34     2.20
threshold after a zero minus after a one   -0.68    -4.39
threshold at code +31 minus code 0 (mV)    -1.27    9.77
threshold at code -31 minus code 0 (mV)    0.98     -11.23
mean step, codes -8 to +8 (mV)             0.05     0.34
monotonic over the 12 codes searched       no       no
=========================================  =======  =======

This trim does not work yet. At tt the pair pulls ``xp`` and ``xn`` to ground
within about 100 ps, before ``dp`` and ``dn`` have separated, so current added on
an x node hardly changes the decision. At ss_cold the range is about +-10 mV
against the 30 mV to 45 mV that the worst of 30 mismatch samples needs.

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
code found with live data                                  -3       0
code found with the data held still                        -3       0
largest gp - gn at a sampling edge, live data (mV)         0.32     5.29
largest gp - gn at a sampling edge, data held still (mV)   0.32     5.29
threshold at the code found (mV)                           7.28     -2.49
threshold shift from live data (mV)                        0        0
=========================================================  =======  =======

The live data leaves no trace on the result: both searches end on the same code
and the latch inputs differ by the same amount with and without it, so what
remains at the sampling edges is the latch's own kickback through the shunt
switches. The residual of 7.3 mV at tt comes from the trim itself, whose code -3
moves the threshold away from zero (see the trim table).

Open items
----------

* The 10 mV decision at ss_cold takes 389 ps for a rising ``q``, which is under
  the 400 ps target but not well under it. The second gate of the NOR latch
  (the series pfets) costs about 70 ps of that.
* The input capacitance after a decision is 10.7 fF at tt, slightly above the
  10 fF aim, because the 5 um pair is needed for the ss_cold decision time.
* The trim does not work (trim table above). Trim on ``dp`` and ``dn``, as pairs
  of 0.5 um devices whose widths differ by 0.12 um a step, reached about 3.5 mV a
  step and +-60 mV at tt with a monotonic code, but gave a memory of 9 mV (tt) and
  15 mV (ss_cold) of the previous decision (design failure note), so it was not
  kept. A trim that acts on the d nodes without adding charge there is the next
  step, for example a current steered between both sides so that each d node
  always carries the same devices.
* The kickback left on the latch inputs in calibration is 5.3 mV at ss_cold,
  because the minimum shunt gates are slow there. Wider shunt gates would cost
  little, since they load ``vcm`` and not the data.
* The threshold after a zero sits 4.4 mV below the threshold after a one at
  ss_cold (0.7 mV at tt).
* The mismatch bench of the offset row (``slicer``, ``benches/slicer_offset.sp``)
  is not built yet.
