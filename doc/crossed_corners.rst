Crossed corners
===============

The five corners that CI signs off pair the slow transistors with the low supply and the high
resistors and capacitors, and the fast transistors with the high supply and the low ones. The
specification's ranges also allow every point in between: process tt, ss, ff and the skewed sf
and fs, a supply of 1.71 V to 1.89 V, -40 C to 105 C, and resistors and capacitors high or low.
We ran the shortest bench of every leaf block once at eight of those crossings, to see whether a
block stops working at a point that the locked corners never reach. The front end and the
equaliser were run again after the CTLE's input divider went in, this time with the equaliser's
linearity bench and the CTLE zero check as well.

These runs are not part of CI. Their configuration, ``review/crossed_corners.toml``, sits
outside ``signoff/`` so that CI does not run it. It includes the block parts of
``signoff/parts/`` (front end, equaliser, slicer, clocking and deserializer) and defines the
crossed corners with the same bench parameters as the locked ones (100 uA peak to peak around 70
uA, 2.5 Gb/s, 100 fF of photodiode and 0.8 nH of bond wire). ``make crossed-corners`` runs every
bench at every crossed corner with ``signoff sim``, one run at a time (``CROSSED_JOBS=2`` runs
two), and keeps each run's log and CPU time in ``build/crossed``.
``review/equaliser_crossed.toml`` adds the linearity bench to the crossed corners, and ``make
crossed-linearity`` runs it at each of them through ``make equalizer-linearity CORNER=C``.
``python3 review/crossed_figures.py --rst`` collects the figures and prints the verdict table,
the CPU table and the figure tables below.

Crossed corners
---------------

.. list-table::
   :header-rows: 1
   :widths: 14 7 7 7 9 56

   * - Corner
     - Process
     - Supply
     - Temp.
     - R and C
     - Why it is there
   * - ss_cold_hv
     - ss
     - 1.89 V
     - -40 C
     - high
     - Slow and cold at the high supply. Every trip point of the DC-coupled chain rises
       (0.889 V against 0.830 V at ss_cold), and the slow-cold front end has the most gain,
       so the DCOC loop's tracking corner is at its highest here.
   * - ff_hot_lv
     - ff
     - 1.71 V
     - 105 C
     - low
     - Fast and hot at the low supply, the lowest trip point (0.802 V) and the least
       transimpedance with the smallest TIA swing. The slicer's input pair and the DCOC
       sink have the least headroom here among the fast corners.
   * - ss_hot_lowrc
     - ss
     - 1.71 V
     - 105 C
     - low
     - Slow transistors with low passives. The TIA's feedback resistor, the CTLE and VGA
       resistors and the DCOC filter are at their lowest while the inverters are at their
       slowest. We took the hot end because ss_hot is where the trained front end has the
       least bandwidth margin.
   * - ff_cold_highrc
     - ff
     - 1.89 V
     - -40 C
     - high
     - Fast transistors with high passives: the largest feedback resistor on the fastest
       inverters, so the most TIA swing and DCOC loop gain of the fast corners, with the
       CTLE's capacitors at their largest.
   * - sf_cold, sf_hot
     - sf
     - 1.80 V
     - -40 C, 105 C
     - typical
     - In the kit's files sf makes the nfets fast and the pfets slow (the low-Vt pfet's
       threshold 0.149 V larger), which pulls every trip point down and unbalances the
       ratioed TSPC stages, the StrongARM latch and the interpolator's units.
   * - fs_cold, fs_hot
     - fs
     - 1.80 V
     - -40 C, 105 C
     - typical
     - The opposite skew: slow nfets, pfets fast by 0.155 V of threshold, so every trip
       point rises (0.926 V at fs_hot) toward the top of the TIA's swing.

Note that the skewed corners move the low-Vt pfet's threshold further (by 0.149 V and 0.155 V)
than ss and ff do (0.09 V), so they shift the trip points more than any locked corner.

Benches
-------

Each block is judged by its shortest bench. ``slicer_decision`` (22 CPU s at tt) judges the
slicer, since ``slicer_trim`` took 399 CPU s. Two benches were too long for eight corners and have
short forms in ``review/``. ``pi_linearity`` walks all 128 interpolator codes in about an hour, so
``review/pi_interp.sp`` runs the same circuit at every fourth code of the first even and odd
segments (codes 0 to 32), which shows the mixing inside a segment and across a select change.
``retimer_timing`` walks down 41 data offsets in each setup and hold search and took 966 CPU s
at tt and 982 CPU s at ss_cold_hv, so ``review/retimer_bisect.sp`` bisects the same grid with
the same circuit and pass rules. At tt and at ss_cold_hv the two gave the same clock-to-q, setup
and hold to the picosecond, and the bisection took 177 CPU s and 210 CPU s. ``clocking_skew`` (344 CPU s at tt) was run
at tt and at ff_cold_highrc alone, since ``pi_interp``, ``clk_rx_delay`` and ``clk_buf_drive``
cover its blocks.

The rule column gives what a run must show to pass. A run that works but lands outside what the
block's document reports at the locked corners gets a note, and one that breaks the rule fails.
The rules are coded in ``review/crossed_figures.py``. The CPU column gives the front end's and
equaliser's runs at d5aa473 and the other blocks' runs at e610711.

.. list-table::
   :header-rows: 1
   :widths: 12 20 8 60

   * - Block
     - Bench
     - CPU at tt
     - Rule
   * - rx_pad
     - ``rx_pad_cap``
     - 2 s
     - pad capacitance within 20% of the 200 fF that the TIA pole was placed for
   * - tia
     - ``tia_ac``
     - 17 s
     - ``out`` within 5 mV of ``ref``, sink gate inside the limit comparator's window at the same
       corner; note when the slope at an end of the swing falls more than 0.51 dB, the largest
       at the locked corners
   * - dcoc_amp
     - ``dcoc_amp``
     - 4 s
     - both transconductances positive and the limit window the right way round; note for an
       offset beyond the 2.1 mV of the locked corners
   * - bias
     - ``bias_currents``
     - 2 s
     - 4 uA within 10%
   * - ctle
     - ``ctle_ac``
     - 11 s
     - boost rises from code 0 to code 15; note for a bandwidth under 4 GHz at any code, or for
       the input divider's tap falling below its 1 MHz ratio anywhere up to 2.5 GHz
   * - vga_stage
     - ``vga_ac``
     - 5 s
     - gain rises from code 0 to code 7; note for codes 0 to 6 under 4 GHz or code 7 under
       3.6 GHz (its figure at ss_hot)
   * - cmfb
     - ``cmfb_hold``
     - 17 s
     - common-mode gain smaller with the CMFB than without, output common mode within 20 mV of
       the trip point
   * - slicer
     - ``slicer_decision``
     - 22 s
     - decides both ways at 1, 10 and 100 mV, every decision within 690 ps (the retimer samples
       800 ps after the slicer's edge and needs up to 110 ps of setup)
   * - clk_rx
     - ``clk_rx_delay``
     - 3 s
     - output duty cycle 49% to 51%
   * - pi
     - ``pi_interp``
     - 97 s
     - every step of four codes positive and codes 0 to 32 exactly one quarter period; note when
       code 8 lies more than 5% of a segment from its middle
   * - clk_buf
     - ``clk_buf_drive``
     - 8 s
     - rise into a slicer within 60 ps
   * - retimer
     - ``retimer_bisect``
     - 177 s
     - setup within 110 ps and hold within 20 ps, the figures the retiming plan was checked
       with; fail beyond 300 ps or 100 ps
   * - demux4
     - ``demux4_order``
     - 322 s
     - no misordered word at 625 MHz or 800 MHz
   * - clkdiv
     - ``clkdiv_tran``
     - 36 s
     - div2 and div4 at exactly 2 and 4 clock periods at both rates
   * - DCOC loop
     - ``review_r3_polarity``
     - 30 s
     - ``out_p - out_n`` rises with the photocurrent and settles within 1 mV
   * - DCOC loop
     - ``review_r8_dcoc_corner``
     - 15 s
     - tracking corner at most 30 kHz at every code (the design review's bound); note above the
       22 kHz that the front end's document gives
   * - CTLE zero
     - ``review_r10_ctle_zero``
     - 18 s
     - no verdict: the number of CTLE codes whose zero lies within 20% of the TIA pole (the
       design review's R10), a goal that no locked corner meets at every code
   * - equaliser
     - ``equalizer_linearity``
     - 74 s
     - the CTLE and the first two VGA stages within 1 dB of their small-signal gain at 100 uA
       peak to peak (the architecture's Linearity row), at CTLE codes 0 and 15 and VGA codes 0
       and 7 on the corner's average and at CTLE codes 0 and 15 and VGA code 0 on 200 uA, and
       no stage's 1 dB compression input under its own input

Front end and equaliser
-----------------------

Since e610711 the CTLE starts with a compensated divider of res_high_po, about 3 kohm in series
with 113 fF of MIM across it and 1.9 kohm to a self-biased inverter at the trip point, so its
two inverters see about 0.44 of the TIA's swing. The VGA stage's load steps went from 0.9 to 0.7
unit, which lifts the low codes by about 1.1 dB a stage. The TIA itself did not change, but it
now drives the divider, about 58 fF a half at 1 GHz at tt against the 117 fF of the CTLE's gates
before. The pad, bias, DCOC amplifier and CMFB did not change either, while the DCOC loop now
closes through the lower gain of the new chain. We reran every bench of these blocks at the
eight crossings and at tt, and ran the equaliser's linearity bench and ``review_r10_ctle_zero``
at the crossings for the first time.

Every run is on the circuits and benches of d5aa473, since the later commits of this branch
change only ``review/``, ``mk/`` and the documents. ``make crossed-corners
CROSSED_BENCHES="tia_ac dcoc_amp ctle_ac vga_ac cmfb_hold review_r3_polarity
review_r8_dcoc_corner review_r10_ctle_zero" CROSSED_JOBS=2`` ran ``signoff sim
review/crossed_corners.toml BENCH --corner C`` at the crossings, ``make crossed-corners-tt``
with the same benches gave the tt column, and ``rx_pad_cap`` and ``bias_currents`` were run the
same way. ``make crossed-linearity CROSSED_JOBS=2`` ran the linearity bench at the crossings,
and its tt column comes from ``make equalizer-linearity CORNER=tt`` through
``review/equaliser.toml`` with the same parameters. The TIA in ``tia_ac``,
``review_r3_polarity``, ``review_r8_dcoc_corner``, ``review_r10_ctle_zero`` and
``equalizer_linearity`` is the extracted layout of ``layout/tia.tcl``, and every other block is
its schematic.

Verdicts
~~~~~~~~

=====================  ==========  =========  ============  ==============  =======  ========  ========  =======
Bench                  ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot    fs_cold   fs_hot
=====================  ==========  =========  ============  ==============  =======  ========  ========  =======
rx_pad_cap             pass        pass       pass          pass            pass     pass      pass      pass
tia_ac                 pass        pass       pass          pass            pass     pass      pass      note
dcoc_amp               pass        pass       pass          pass            pass     pass      pass      pass
bias_currents          pass        pass       pass          pass            pass     pass      pass      pass
ctle_ac                pass        note       note          pass            pass     pass      pass      pass
vga_ac                 pass        pass       note          pass            pass     pass      pass      pass
cmfb_hold              pass        pass       pass          pass            pass     pass      pass      pass
review_r3_polarity     pass        pass       pass          pass            pass     pass      pass      pass
review_r8_dcoc_corner  pass        pass       pass          pass            pass     pass      pass      pass
review_r10_ctle_zero   5 of 16     0 of 16    4 of 16       5 of 16         8 of 16  15 of 16  15 of 16  6 of 16
equalizer_linearity    fail        pass       fail          pass            fail     fail      pass      pass
=====================  ==========  =========  ============  ==============  =======  ========  ========  =======

No front-end block stops working at any crossing. The TIA's output sits within 1.8 mV of its
reference with the sink gate inside the limit window, the DCOC amplifier keeps both
transconductances positive, the CTLE's boost rises from code 0 to code 15 (5.5 dB to 17.6 dB at
ss_hot_lowrc, 9.4 dB to 23.5 dB at ss_cold_hv), the VGA stage gains 4.6 dB to 5.0 dB from code 0
to code 7, and the CMFB halves the common-mode gain (-0.89 to -1.02 against -1.61 to -2.10
without it) with the output within 11.4 mV of the trip point (sf_cold). The equaliser's
linearity fails at four crossings, which the next section covers. The notes in the
table are the following.

- ``tia_ac`` at fs_hot: the slope at the low-light end of the swing is 0.72 dB below midband,
  against at most 0.51 dB at the locked corners, as at e610711. The trip point there is 0.925 V,
  so 100 uA peak to peak takes ``out`` up to 1.30 V, closer to the supply than at any locked
  corner.
- ``ctle_ac`` at ss_hot_lowrc: the divider's tap falls 0.24 dB below its 1 MHz ratio, and ends
  0.19 dB low at 2.5 GHz. Its 1 MHz ratio rises to 0.461 (0.439 at tt), because the low
  resistors leave the self-biased inverter's resistance a larger share of the shunt leg, while
  at high frequency the ratio is set by the MIM against the gates alone. The loss is small
  beside the 17.6 dB of boost at code 15. At ff_hot_lv the tap dips by only 0.03 dB.
- ``vga_ac`` at ss_hot_lowrc: codes 6 and 7 reach only 3.78 GHz and 3.29 GHz (3.26 GHz at code 7
  at e610711), and code 0 peaks by 0.1 dB against 1.4 dB at tt. The 500 ohm gate resistor of the
  active-inductor load is at its low end, so the load is less inductive.

Linearity
~~~~~~~~~

The CTLE's input at 100 uA peak to peak runs from 653 mV (ff_hot_lv) to 838 mV (ss_cold_hv). The
CTLE stays within 1 dB of its small-signal gain at every crossing and at both codes. At code 0
it never reaches 1 dB of compression within the sweep, and at code 15 its 1 dB compression input
lies 1.31 times (ss_cold_hv) to 1.96 times (fs_cold) above its input where the sweep reaches it.
Its largest change is -0.77 dB, at code 15 at sf_cold. The first VGA stage stays within 0.78 dB
(ss_cold_hv, 423 mV against a 1 dB point of 481 mV). The second VGA stage compresses by more
than 1 dB at CTLE code 0 and VGA code 7 at ss_cold_hv (-1.71 dB), ss_hot_lowrc (-1.48 dB),
sf_hot (-1.20 dB) and sf_cold (-1.07 dB), against -0.90 dB at tt. The locked slow corners fail
the same way, by 2.73 dB at ss_cold and 2.37 dB at ss_hot, so the crossings add the two sf
corners to a known failure. At VGA code 5 the second stage stays within 0.47 dB at all four of
these crossings (``make crossed-linearity-codes``). The note on the second VGA stage at the
crossed corners gives the cause and a proposed fix. On 200 uA average every change is within
0.02 dB of its figure on 70 uA.

CTLE zero
~~~~~~~~~

``review_r10_ctle_zero`` fits the TIA pole with the CTLE pair as its load, from 218 MHz at
ff_cold_highrc to 329 MHz at ss_hot_lowrc (277 MHz at tt). The zero over the pole lies between
0.58 (ss_cold_hv, code 15) and 1.87 (ff_hot_lv, code 15) over the crossings, inside the 0.50 to
1.96 of the locked corners at 2e22e9b. Codes within 20% of the pole number 15 of 16 at sf_hot
and fs_cold, as at tt, 8 at sf_cold, 4 to 6 at ss_cold_hv, ss_hot_lowrc, ff_cold_highrc and
fs_hot, and none at ff_hot_lv (1.36 to 1.87), which is the locked ff_hot's pattern (1.41 to
1.96). The slow crossings sit low and the fast ones high, as before the divider. The figures at
e610711 compared ``ctle_ac`` with the pole of ``tia_ac``, whose load is a fixed 30 fF, so they
read 1.27 to 1.70 at ff_hot_lv against R10's 1.36 to 1.87 with the real load.

DCOC loop
~~~~~~~~~

The loop keeps its sign and settles within 0.18 mV of its level at every crossing. Its tracking
corner is highest at ss_cold_hv, 11.1 kHz at CTLE code 0 and VGA code 7, well within the design
review's 30 kHz. The divider's loss ahead of the CTLE lowers the loop gain through the chain, so
the tracking corner at CTLE code 0 and VGA code 7 fell to about half its figure at e610711 at
every corner (21.8 kHz at ss_cold_hv and 11.5 kHz at tt before). The fast setting fell with it,
to 0.31 MHz at ff_hot_lv and 0.58 MHz at tt at CTLE code 0 and VGA code 0 (0.49 MHz and 0.90 MHz
before), and to 0.08 MHz to 0.15 MHz at CTLE code 15. The step response of
``review_r3_polarity`` then settles within 1 mV in 1.48 us to 3.45 us (1.05 us to 2.41 us
before). The front-end document's tables of these two benches date from before the divider.

CPU
~~~

Each entry is the CPU time of one ``signoff sim`` in seconds, user and system, from
``/usr/bin/time`` in the make targets. One sweep of the eight crossings took 3,126 CPU s, from
167 s (sf_hot) to 1,119 s (ff_cold_highrc) a corner. At ff_cold_highrc, sf_cold and fs_cold
ngspice falls back on dynamic gmin stepping at most points of the DC sweeps in ``ctle_ac``,
``vga_ac``, ``cmfb_hold`` and ``equalizer_linearity``, which takes them to up to eleven times
their tt figures. ``make crossed-linearity-codes`` took 43 s to 48 s a corner at ss_cold_hv,
ss_hot_lowrc and sf_hot, and 444 s at sf_cold.

=====================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======
Bench                  tt   ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
=====================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======
rx_pad_cap             2    2           2          2             2               2        2       2        2
tia_ac                 17   23          12         7             20              21       10      23       13
dcoc_amp               4    4           3          3             6               3        4       4        5
bias_currents          2    2           2          2             2               2        2       3        3
ctle_ac                11   15          9          15            121             81       12      61       12
vga_ac                 5    10          7          7             33              32       5       7        6
cmfb_hold              17   27          10         19            131             39       13      18       16
review_r3_polarity     30   34          32         24            31              26       25      31       30
review_r8_dcoc_corner  15   16          12         12            20              15       13      14       12
review_r10_ctle_zero   18   17          9          13            30              20       18      23       15
equalizer_linearity    74   83          91         79            722             310      61      286      95
all                    195  234         189        185           1119            552      167     472      208
=====================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======

Figures
~~~~~~~

The tables below were made by ``python3 review/crossed_figures.py --rst`` from the logs of the
runs above. Each column is one run, and "none" means that the run printed no such figure. In
``equalizer_linearity`` a gain change compares the peak-to-peak gain at 100 uA with the
small-signal gain, and "over" gives the largest input of a sweep that never reached 1 dB of
compression.

rx_pad_cap
^^^^^^^^^^

=============================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                         tt   ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
=============================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======
pad capacitance at 1 GHz (fF)  200  207         192        212           188             187      190     209      213
=============================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======

tia_ac
^^^^^^

======================================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                                  tt     ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
======================================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
transimpedance at 100 MHz (dBohm)       77.2   78.2        75.8       76.3          77.7            77.1     77.5    77.0     77.2
-3 dB frequency (MHz)                   333    362         291        414           267             365      318     340      282
single-pole fit of the roll-off (MHz)   309    330         271        373           246             341      291     318      258
roll-off 100 MHz to 1.25 GHz (dB)       12.4   11.9        13.5       10.9          14.3            11.6     12.9    12.2     13.9
out at DC (V)                           0.849  0.887       0.800      0.842         0.858           0.769    0.784   0.921    0.925
sink gate at 70 uA (V)                  0.965  0.975       0.956      0.999         0.936           0.927    0.947   0.985    1.007
swing at 100 uA pp (V)                  0.757  0.843       0.657      0.671         0.832           0.743    0.784   0.738    0.770
slope at the low end of the swing (dB)  -0.22  -0.09       -0.45      -0.24         -0.24           -0.04    -0.22   -0.27    -0.72
TIA and dummy power (mW)                12.17  9.66        14.37      7.75          19.92           9.09     12.18   12.17    14.33
======================================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======

dcoc_amp
^^^^^^^^

=========================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                     tt     ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
=========================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
gm, tracking (nS)          27.1   37.0        21.8       16.1          39.9            40.5     19.3    34.6     18.9
gm, fast (uS)              13.5   15.2        12.3       11.8          16.4            15.0     13.0    14.2     11.2
DC gain, tracking          165    155         169        160           161             158      166     152      167
DC gain, fast              245    253         236        239           254             248      248     242      237
offset, tracking (mV)      -0.70  -0.21       -1.17      -1.20         -0.31           0.57     -1.47   0.04     -1.94
offset, fast (mV)          1.33   1.30        1.28       1.33          1.24            1.83     1.08    1.50     0.71
limit rises, low end (V)   0.758  0.822       0.700      0.746         0.762           0.737    0.671   0.845    0.779
limit rises, high end (V)  1.182  1.190       1.176      1.295         1.091           1.102    1.201   1.171    1.269
=========================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======

bias_currents
^^^^^^^^^^^^^

=============================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                         tt    ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
=============================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
current into ibias (uA)        3.98  3.88        4.06       3.92          4.06            4.08     4.12    3.80     3.90
power with the reference (uW)  43    45          41         41            45              43       43      43       43
=============================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======

ctle_ac
^^^^^^^

===============================================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                                           tt     ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
===============================================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
gain at 100 MHz, code 0 (dB)                     -6.3   -5.8        -7.0       -5.6          -7.0            -6.3     -6.2    -6.4     -6.6
gain at 100 MHz, code 15 (dB)                    -20.4  -21.8       -18.6      -19.5         -20.0           -22.2    -20.2   -20.5    -18.9
boost DC to peak, code 8 (dB)                    12.6   14.5        10.1       10.1          14.1            13.2     12.1    13.1     11.6
boost DC to peak, code 15 (dB)                   19.9   23.5        15.4       17.6          20.1            22.0     19.2    20.4     17.5
fitted zero, code 0 (MHz)                        334    289         389        294           323             325      321     344      337
fitted zero, code 8 (MHz)                        262    203         358        249           263             252      250     271      269
fitted zero, code 15 (MHz)                       268    172         452        236           337             230      263     270      304
-3 dB bandwidth, least over the codes (GHz)      5.37   4.95        6.00       4.66          6.33            5.54     5.00    5.72     5.21
output at DC, code 8 (V)                         0.853  0.884       0.812      0.845         0.861           0.774    0.796   0.918    0.930
divider tap at 1 MHz, code 15                    0.439  0.436       0.443      0.461         0.425           0.440    0.442   0.436    0.439
tap at 2.5 GHz against 1 MHz, code 15 (dB)       0.78   1.44        0.06       -0.19         1.63            0.87     0.75    0.80     0.72
tap's lowest point against 1 MHz, any code (dB)  0.04   0.09        -0.03      -0.24         0.10            0.04     0.04    0.04     0.04
power of one half, code 15 (mW)                  5.83   4.71        6.82       3.77          9.42            4.31     5.80    5.89     6.91
===============================================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======

vga_ac
^^^^^^

=============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                         tt     ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
=============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
gain at 100 MHz, code 0 (dB)   2.5    2.8         1.8        2.8           2.0             2.7      2.5     2.5      2.2
gain at 100 MHz, code 7 (dB)   7.3    7.7         6.4        7.6           6.7             7.7      7.3     7.3      6.8
peaking, code 0 (dB)           1.4    1.8         0.9        0.1           3.2             1.4      1.0     1.9      1.2
-3 dB bandwidth, code 0 (GHz)  12.03  11.77       12.34      8.05          17.09           12.34    10.61   13.47    11.17
-3 dB bandwidth, code 7 (GHz)  5.39   5.30        5.60       3.29          8.76            5.37     4.59    6.25     5.11
=============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======

cmfb_hold
^^^^^^^^^

==============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                          tt     ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
==============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
output common mode (V)          0.853  0.886       0.808      0.842         0.865           0.782    0.797   0.916    0.920
common-mode gain with the CMFB  -0.96  -1.02       -0.89      -1.01         -0.91           -0.96    -0.94   -0.98    -0.93
common-mode gain without it     -1.84  -2.10       -1.61      -1.99         -1.67           -1.93    -1.77   -1.93    -1.72
differential gain with it (dB)  4.6    5.2         3.6        5.1           4.0             4.6      4.4     4.8      4.2
==============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======

review_r3_polarity
^^^^^^^^^^^^^^^^^^

=====================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                                 tt    ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
=====================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
out_p - out_n 50 ns after +10 uA (mV)  39.1  48.1        26.6       43.2          33.2            35.7     39.7    38.1     37.4
its sign                               1     1           1          1             1               1        1       1        1
residual 6 us to 7 us after (mV)       0.12  0.09        0.18       0.15          0.09            0.09     0.14    0.10     0.17
time to stay within 1 mV (us)          2.17  1.48        3.45       2.58          1.80            1.51     2.69    1.73     3.39
=====================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======

review_r8_dcoc_corner
^^^^^^^^^^^^^^^^^^^^^

==============================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                          tt    ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
==============================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
tracking, CTLE 0, VGA 7 (kHz)   5.5   11.1        2.4        3.3           7.1             10.1     3.3     8.3      2.6
tracking, CTLE 15, VGA 0 (kHz)  0.24  0.38        0.15       0.15          0.37            0.35     0.14    0.37     0.15
fast, CTLE 0, VGA 0 (MHz)       0.58  0.94        0.31       0.50          0.65            0.85     0.46    0.73     0.35
fast, CTLE 15, VGA 0 (MHz)      0.12  0.15        0.08       0.10          0.15            0.14     0.10    0.15     0.09
fast, CTLE 0, VGA 7 (MHz)       2.51  4.01        1.25       2.18          2.70            3.77     2.03    3.08     1.45
==============================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======

review_r10_ctle_zero
^^^^^^^^^^^^^^^^^^^^

============================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                                        tt    ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
============================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
TIA pole, fitted with the CTLE as load (MHz)  277   295         242        329           218             306      260     286      228
TIA loss from 30 MHz to 1.25 GHz (dB)         13.3  12.8        14.4       11.9          15.3            12.5     13.8    13.0     14.9
zero over the pole, code 0                    1.20  0.98        1.61       0.90          1.48            1.06     1.24    1.20     1.48
zero over the pole, code 4                    1.02  0.80        1.45       0.79          1.28            0.90     1.05    1.03     1.27
zero over the pole, code 8                    0.95  0.69        1.48       0.76          1.21            0.82     0.97    0.95     1.19
zero over the pole, code 12                   0.93  0.61        1.63       0.74          1.28            0.79     0.98    0.92     1.22
zero over the pole, code 15                   0.95  0.58        1.87       0.72          1.55            0.75     1.04    0.94     1.36
least over the codes                          0.88  0.58        1.36       0.72          1.16            0.75     0.91    0.90     1.15
largest over the codes                        1.20  0.98        1.87       0.90          1.55            1.06     1.24    1.20     1.48
codes within 20% (of 16)                      15    5           0          4             5               8        15      15       6
============================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======

equalizer_linearity
^^^^^^^^^^^^^^^^^^^

================================================  =========  ==========  =========  ============  ==============  =========  =========  =========  =========
Figure                                            tt         ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold    sf_hot     fs_cold    fs_hot
================================================  =========  ==========  =========  ============  ==============  =========  =========  =========  =========
CTLE input at 100 uA pp (mV)                      752        838         653        665           829             739        779        734        765
CTLE gain change, code 0 (dB)                     0.08       0.65        -0.11      0.18          -0.03           0.61       -0.03      0.20       -0.16
CTLE 1 dB compression input, code 0 (mV)          over 1779  over 1870   over 1685  over 1679     over 1875       over 1778  over 1774  over 1783  over 1778
CTLE gain change, code 15 (dB)                    -0.30      0.08        -0.09      -0.14         -0.26           -0.76      -0.27      -0.15      0.08
CTLE 1 dB compression input, code 15 (mV)         1454       1095        over 1685  1148          over 1875       1064       1397       1438       over 1778
VGA 1 input, CTLE 0 (mV)                          345        423         277        336           347             359        354        340        333
VGA 1 gain change, CTLE 0 / VGA 0 (dB)            -0.22      -0.78       -0.11      -0.49         -0.05           -0.77      -0.24      -0.23      -0.19
VGA 1 compression input, CTLE 0 / VGA 0 (mV)      564        481         579        460           679             408        562        547        591
VGA 2 input, CTLE 0 / VGA 7 (mV)                  770        944         535        750           726             778        768        760        683
VGA 2 gain change, CTLE 0 / VGA 7 (dB)            -0.90      -1.71       -0.20      -1.48         -0.04           -1.07      -1.20      -0.71      -0.68
VGA 2 compression input, CTLE 0 / VGA 7 (mV)      789        811         754        668           951             766        730        821        758
CTLE, largest change of any run (dB)              -0.30      0.65        -0.11      0.18          -0.26           -0.77      -0.27      0.20       -0.16
VGA 1, largest change of any run (dB)             -0.22      -0.78       -0.11      -0.49         0.25            -0.77      -0.24      -0.23      -0.19
VGA 2, largest change of any run (dB)             -0.90      -1.71       -0.20      -1.48         -0.04           -1.07      -1.20      -0.71      -0.68
CTLE gain change at 200 uA average, code 15 (dB)  -0.30      0.07        -0.09      -0.14         -0.26           -0.77      -0.27      -0.15      0.08
VGA 1 gain change at 200 uA average, CTLE 0 (dB)  -0.21      -0.77       -0.10      -0.47         -0.05           -0.75      -0.22      -0.22      -0.18
================================================  =========  ==========  =========  ============  ==============  =========  =========  =========  =========

Slicer, clocking and deserializer
---------------------------------

These blocks have not changed since e610711, so their runs at that revision stand. Each is
``signoff sim review/crossed_corners.toml BENCH --corner CORNER`` on the blocks and benches of
e610711 (the crossed-corner files were added on top without touching them), with every block as
its schematic. The tt column is the same configuration at tt, as a reference from the same
revision, and the ff_hot column of ``pi_interp`` comes from ``make crossed-reference
CROSSED_REFERENCE=pi_interp:ff_hot``, which adds the two short benches to ``signoff/piro.toml``
and runs them at a locked corner. That sweep of the eight crossed corners, with the front end of
the time, took about 6,400 CPU s, 660 s to 1,030 s a corner.

Verdicts
~~~~~~~~

=====================  ==========  =========  ============  ==============  =======  =======  =======  =======
Bench                  ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot   fs_cold  fs_hot
=====================  ==========  =========  ============  ==============  =======  =======  =======  =======
slicer_decision        pass        pass       pass          pass            pass     pass     pass     pass
clk_rx_delay           pass        pass       pass          pass            pass     pass     pass     pass
pi_interp              pass        note       pass          note            note     note     note     pass
clocking_skew          not run     not run    not run       pass            not run  not run  not run  not run
clk_buf_drive          pass        pass       pass          pass            pass     pass     pass     pass
retimer_timing         pass        not run    not run       not run         not run  not run  not run  not run
retimer_bisect         pass        pass       pass          pass            pass     pass     pass     pass
demux4_order           pass        pass       pass          pass            pass     pass     pass     pass
clkdiv_tran            pass        pass       pass          pass            pass     pass     pass     pass
=====================  ==========  =========  ============  ==============  =======  =======  =======  =======

No block stopped working at any crossing. The divider divides by exactly 2 and 4 at both clock
rates, the demultiplexers put every word in order, the slicer decides a 1 mV input within 348 ps
at worst (ss_hot_lowrc, against 392 ps at ss_cold), and the retimer needs at most 100 ps of
setup (sf_cold) and 20 ps of hold. The notes in the table are the following.

- ``pi_interp``: code 8, the middle of the first segment, lands at 0.620 of the segment at
  ff_cold_highrc, 0.611 at sf_hot, 0.595 at ff_hot_lv and 0.560 at sf_cold (24 ps, 22 ps, 19 ps
  and 12 ps late), and at 0.445 at fs_cold (11 ps early), against 7 ps late at tt and 6 ps early
  at ss_cold_hv. The bend inside a segment follows the ratio of pfet to nfet strength, as the
  clocking document says. At the locked ff_hot the same bench gives 0.613 (23 ps late), so the
  fast crossings show nothing that the locked fast corner does not, and fs_cold is the only
  corner that bends the other way. The steps of four codes stay between 2.5 and 5.2 LSB, so the
  interpolator is still monotonic at this resolution, and no row judges its linearity. The model
  takes its step table from a walk at each corner, so training sees the same bend.

``clocking_skew`` at ff_cold_highrc, where the interpolator bends most, keeps the eight sampling
clocks within 0.005 ps of their slots and the half-UI spacing within 0.004 ps, as at tt.

Figures
~~~~~~~

The tables below were made by ``python3 review/crossed_figures.py --rst`` from the run logs of
``make crossed-corners`` and ``make crossed-corners-tt`` at e610711. Each column is one run, and
"none" means that the run printed no such figure.

slicer_decision
^^^^^^^^^^^^^^^

===============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                           tt     ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
===============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
threshold (mV)                   1.07   1.27        1.07       0.68          1.27            1.27     1.07    1.07     0.88
decision, q rising, 1 mV (ps)    264    295         250        348           207             307      304     264      264
decision, q falling, 1 mV (ps)   213    258         179        288           148             217      190     242      216
decision, q rising, 10 mV (ps)   215    234         200        286           163             223      218     219      224
decision, q rising, 100 mV (ps)  177    192         168        238           135             181      180     186      190
bench vcm (V)                    0.872  0.873       0.882      0.868         0.881           0.769    0.848   0.905    0.978
===============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======

clk_rx_delay
^^^^^^^^^^^^

=====================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                 tt    ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
=====================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
delay, rising (ps)     121   125         117        153           98              121      124     117      127
delay, falling (ps)    124   127         124        153           104             128      129     117      127
output duty cycle (%)  50.2  50.1        50.4       50.0          50.4            50.4     50.3    50.0     50.0
=====================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======

pi_interp
^^^^^^^^^

=========================================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======  ======
Figure                                     tt     ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot  ff_hot
=========================================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======  ======
delay at code 0 (ps)                       663    691         623        893           498             612      664     659      733     550
smallest step of 4 codes (LSB)             3.23   3.19        2.73       3.71          2.47            3.01     2.52    3.04     3.44    2.44
largest step of 4 codes (LSB)              4.63   4.67        4.89       4.30          5.20            4.76     5.10    4.73     4.43    5.30
code 8 as a share of codes 0 to 16         0.535  0.470       0.595      0.499         0.620           0.560    0.611   0.445    0.530   0.613
codes 0 to 32 (LSB)                        32.00  32.00       32.00      32.00         32.00           32.00    32.00   32.00    32.00   32.00
out_n minus out_p minus T/2, largest (ps)  0.002  0.001       0.004      0.017         0.001           0.001    0.002   0.000    0.010   0.001
=========================================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======  ======

clocking_skew
^^^^^^^^^^^^^

==================================  =====  ==============
Figure                              tt     ff_cold_highrc
==================================  =====  ==============
ck0 to clk_d0, code 0 (ps)          745    558
largest slot deviation (ps)         0.005  0.005
largest half-UI spacing error (ps)  0.006  0.004
clk_rt after clk_d0 (ps)            47     43
==================================  =====  ==============

clk_buf_drive
^^^^^^^^^^^^^

================================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                            tt   ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
================================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======
delay into a slicer, rising (ps)  100  101         97         129           78              97       102     97       105
rise into a slicer (ps)           41   38          44         53            33              39       46      37       46
delay into 150 fF, rising (ps)    146  158         136        178           122             150      151     140      150
rise into 150 fF (ps)             118  138         103        128           110             134      127     108      113
================================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======

retimer_timing
^^^^^^^^^^^^^^

=====================  ===  ==========
Figure                 tt   ss_cold_hv
=====================  ===  ==========
clock to q, one (ps)   92   95
clock to q, zero (ps)  117  122
setup, one (ps)        10   10
setup, zero (ps)       80   90
hold, one (ps)         -50  -60
hold, zero (ps)        20   20
=====================  ===  ==========

retimer_bisect
^^^^^^^^^^^^^^

=====================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                 tt   ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
=====================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======
clock to q, one (ps)   92   95          88         117           74              92       94      89       95
clock to q, zero (ps)  117  122         112        154           91              113      118     114      127
setup, one (ps)        10   10          10         10            10              10       10      10       10
setup, zero (ps)       80   90          60         90            70              100      80      70       60
hold, one (ps)         -50  -60         -40        -60           -40             -60      -50     -50      -40
hold, zero (ps)        20   20          20         20            20              20       20      20       20
=====================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======

demux4_order
^^^^^^^^^^^^

========================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                                    tt    ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
========================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
misordered words at 625 MHz (of 3)        0     0           0          0             0               0        0       0        0
misordered words at 800 MHz (of 3)        0     0           0          0             0               0        0       0        0
q change after div4 falls, earliest (ps)  -148  -164        -136       -197          -118            -152     -150    -144     -155
q change after div4 falls, latest (ps)    -110  -114        -105       -153          -80             -98      -112    -108     -129
========================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======

clkdiv_tran
^^^^^^^^^^^

======================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                                  tt    ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
======================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
div2 period over clock period, 625 MHz  2.00  2.00        2.00       2.00          2.00            2.00     2.00    2.00     2.00
div4 period over clock period, 625 MHz  4.00  4.00        4.00       4.00          4.00            4.00     4.00    4.00     4.00
div2 period over clock period, 800 MHz  2.00  2.00        2.00       2.00          2.00            2.00     2.00    2.00     2.00
div4 period over clock period, 800 MHz  4.00  4.00        4.00       4.00          4.00            4.00     4.00    4.00     4.00
release to first div2 rise (periods)    2.38  2.40        2.37       2.42          2.35            2.39     2.39    2.37     2.38
======================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
