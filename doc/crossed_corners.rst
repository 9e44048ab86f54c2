Crossed corners
===============

The five corners that CI signs off pair the slow transistors with the low supply and the high
resistors and capacitors, and the fast transistors with the high supply and the low ones. The
specification's ranges also allow every point in between: process tt, ss, ff and the skewed sf
and fs, a supply of 1.71 V to 1.89 V, -40 C to 105 C, and resistors and capacitors high or low.
We ran the shortest bench of every leaf block once at eight of those crossings, to see whether a
block stops working at a point that the locked corners never reach.

These runs are not part of CI. Their configuration, ``review/crossed_corners.toml``, sits outside
``signoff/`` so that CI does not run it. It includes the block parts of ``signoff/parts/``
(front end, equaliser, slicer, clocking and deserializer) and defines the crossed corners with the
same bench parameters as the locked ones (100 uA peak to peak around 70 uA, 2.5 Gb/s, 100 fF of
photodiode and 0.8 nH of bond wire). ``make crossed-corners`` runs every bench at every crossed
corner with ``signoff sim``, one run at a time (``CROSSED_JOBS=2`` runs two), and keeps each run's
log and CPU time in ``build/crossed``. ``python3 review/crossed_figures.py --rst`` collects the
figures and prints the verdict table and the figure tables below.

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
The rules are coded in ``review/crossed_figures.py``.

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
     - 21 s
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
     - boost rises from code 0 to code 15; note for a bandwidth under 4 GHz at any code
   * - vga_stage
     - ``vga_ac``
     - 7 s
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
     - 42 s
     - ``out_p - out_n`` rises with the photocurrent and settles within 1 mV
   * - DCOC loop
     - ``review_r8_dcoc_corner``
     - 16 s
     - tracking corner at most 30 kHz at every code (the design review's bound); note above the
       22 kHz that the front end's document gives

Results
-------

Every run is ``signoff sim review/crossed_corners.toml BENCH --corner CORNER`` on the blocks and
benches of revision e610711 (the crossed-corner files were added on top without touching them).
The TIA in ``tia_ac``, ``review_r3_polarity`` and ``review_r8_dcoc_corner`` is the extracted
layout of ``layout/tia.tcl``, and every other block is its schematic. The tt column is the same
configuration at tt, as a reference from the same revision, and the ff_hot column of
``pi_interp`` comes from ``make crossed-reference CROSSED_REFERENCE=pi_interp:ff_hot``, which adds
the two short benches to ``signoff/piro.toml`` and runs them at a locked corner. One sweep of the
eight crossed corners took about 6,400 CPU s, 660 s to 1,030 s a corner.

Verdicts
~~~~~~~~

=====================  ==========  =========  ============  ==============  =======  =======  =======  =======
Bench                  ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot   fs_cold  fs_hot
=====================  ==========  =========  ============  ==============  =======  =======  =======  =======
rx_pad_cap             pass        pass       pass          pass            pass     pass     pass     pass
tia_ac                 pass        pass       pass          pass            pass     pass     pass     note
dcoc_amp               pass        pass       pass          pass            pass     pass     pass     pass
bias_currents          pass        pass       pass          pass            pass     pass     pass     pass
ctle_ac                pass        pass       pass          pass            pass     pass     pass     pass
vga_ac                 pass        pass       note          pass            pass     pass     pass     pass
cmfb_hold              pass        pass       pass          pass            pass     pass     pass     pass
slicer_decision        pass        pass       pass          pass            pass     pass     pass     pass
clk_rx_delay           pass        pass       pass          pass            pass     pass     pass     pass
pi_interp              pass        note       pass          note            note     note     note     pass
clocking_skew          not run     not run    not run       pass            not run  not run  not run  not run
clk_buf_drive          pass        pass       pass          pass            pass     pass     pass     pass
retimer_timing         pass        not run    not run       not run         not run  not run  not run  not run
retimer_bisect         pass        pass       pass          pass            pass     pass     pass     pass
demux4_order           pass        pass       pass          pass            pass     pass     pass     pass
clkdiv_tran            pass        pass       pass          pass            pass     pass     pass     pass
review_r3_polarity     pass        pass       pass          pass            pass     pass     pass     pass
review_r8_dcoc_corner  pass        pass       pass          pass            pass     pass     pass     pass
=====================  ==========  =========  ============  ==============  =======  =======  =======  =======

No block stopped working at any crossing we ran. The divider divides by exactly 2 and 4 at both
clock rates, the demultiplexers put every word in order, the slicer decides a 1 mV input within
348 ps at worst (ss_hot_lowrc, against 392 ps at ss_cold), the retimer needs at most 100 ps of
setup (sf_cold) and 20 ps of hold, the bias gives 3.80 uA to 4.12 uA, and the DCOC loop keeps
its sign and settles to within 0.15 mV of its level at every crossing. The notes in the table
are the following.

- ``pi_interp``: code 8, the middle of the first segment, lands at 0.620 of the segment at
  ff_cold_highrc, 0.611 at sf_hot, 0.595 at ff_hot_lv and 0.560 at sf_cold (24 ps, 22 ps, 19 ps
  and 12 ps late), and at 0.445 at fs_cold (11 ps early), against 7 ps late at tt and 6 ps early
  at ss_cold_hv. The bend inside a segment follows the ratio of pfet to nfet strength, as the
  clocking document says. At the locked ff_hot the same bench gives 0.613 (23 ps late), so the
  fast crossings show nothing that the locked fast corner does not, and fs_cold is the only
  corner that bends the other way. The steps of four codes stay between 2.5 and 5.2 LSB, so the interpolator is
  still monotonic at this resolution, and no row judges its linearity. The model takes its step
  table from a walk at each corner, so training sees the same bend.
- ``tia_ac`` at fs_hot: the slope at the low-light end of the swing is 0.72 dB below midband,
  against at most 0.51 dB at the locked corners. The trip point there is 0.925 V, so 100 uA peak
  to peak takes ``out`` up to 1.30 V, closer to the supply than at any locked corner.
- ``vga_ac`` at ss_hot_lowrc: codes 6 and 7 reach only 3.91 GHz and 3.26 GHz (3.6 GHz at code 7
  at ss_hot), and code 0 peaks by 0.6 dB against 2.4 dB at tt. The 500 ohm gate resistor of the
  active-inductor load is at its low end, so the load is less inductive.

The tracking corner of the DCOC loop is highest at ss_cold_hv, 21.8 kHz at CTLE code 0 and VGA
code 7, just under the 22 kHz of the locked ss_cold and well within the design review's 30 kHz.
The fast setting's corner falls to 0.49 MHz at ff_hot_lv at CTLE code 0 and VGA code 0, which is
the open item of the front-end document (0.4 MHz to 0.5 MHz at code 8) and not new.

``clocking_skew`` at ff_cold_highrc, where the interpolator bends most, keeps the eight sampling
clocks within 0.005 ps of their slots and the half-UI spacing within 0.004 ps, as at tt.

Equaliser
~~~~~~~~~

The CTLE, VGA stage and CMFB were run as they stand at e610711, and the redesign of the equaliser
has to be checked against the same crossings. The figures it must hold or improve on are these:

- The CTLE zero against the TIA pole (the ``ctle_ac`` rows "zero over the TIA's fitted pole",
  which give the same ratios as ``review_r10_ctle_zero`` at tt). At ff_hot_lv and ff_cold_highrc
  the zero sits 1.21 to 1.70 times above the pole at every code, so R10 is missed over the whole
  range there, and the TIA loses 13.5 dB and 14.3 dB from 100 MHz to 1.25 GHz at those corners
  against 12.4 dB at tt. R10 has not been run at the locked fast corners, so how much of this
  they share is not known yet. At ss_cold_hv and ss_hot_lowrc the zero falls to 0.61 to 0.70 of the pole
  at codes 8 and 15, as at ss_cold. The note on the CTLE zero at the fast crossed corners has
  the figures and the cause.
- The chain's trip point, which runs from 0.776 V (sf_cold) to 0.929 V (fs_hot) at the CTLE
  output, against 0.821 V to 0.857 V at tt and ss_cold in the equaliser's document, with the
  slicer's input pair, the CMFB's sensed common mode and the DCOC amplifier's input pair all
  sitting on it.
- The VGA stage's bandwidth at its top codes at ss_hot_lowrc (3.26 GHz at code 7).
- The DCOC loop with the whole front end: ``review_r3_polarity`` (sign +1 and settling within 1 mV
  at every crossing) and ``review_r8_dcoc_corner`` (tracking corner at most 21.8 kHz, at
  ss_cold_hv).

Figures
~~~~~~~

The tables below were made by ``python3 review/crossed_figures.py --rst`` from the run logs of
``make crossed-corners`` and ``make crossed-corners-tt``. Each column is one run of
``signoff sim review/crossed_corners.toml BENCH --corner CORNER``, and "none" means that the run
printed no such figure.

rx_pad_cap
~~~~~~~~~~

=============================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                         tt   ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
=============================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======
pad capacitance at 1 GHz (fF)  200  207         192        212           188             187      190     209      213
=============================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======

tia_ac
~~~~~~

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
~~~~~~~~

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
~~~~~~~~~~~~~

=============================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                         tt    ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
=============================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
current into ibias (uA)        3.98  3.88        4.06       3.92          4.06            4.08     4.12    3.80     3.90
power with the reference (uW)  43    45          41         41            45              43       43      43       43
=============================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======

ctle_ac
~~~~~~~

===========================================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                                       tt     ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
===========================================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
gain at 100 MHz, code 0 (dB)                 0.8    1.3         0.0        1.1           0.4             0.7      0.8     0.8      0.5
gain at 100 MHz, code 15 (dB)                -13.3  -14.6       -11.5      -12.8         -12.7           -15.2    -13.1   -13.3    -11.7
boost DC to peak, code 8 (dB)                11.9   13.1        10.1       10.4          12.6            12.5     11.4    12.4     10.9
boost DC to peak, code 15 (dB)               19.2   22.1        15.4       17.8          18.6            21.2     18.5    19.7     16.8
fitted zero, code 0 (MHz)                    361    334         402        305           388             352      347     373      364
fitted zero, code 8 (MHz)                    281    230         363        251           308             271      267     291      288
fitted zero, code 15 (MHz)                   291    200         461        237           411             251      286     295      331
zero over the TIA's fitted pole, code 0      1.17   1.01        1.48       0.82          1.58            1.03     1.19    1.17     1.41
zero over the TIA's fitted pole, code 8      0.91   0.70        1.34       0.67          1.25            0.79     0.92    0.92     1.12
zero over the TIA's fitted pole, code 15     0.94   0.61        1.70       0.64          1.67            0.73     0.98    0.93     1.28
-3 dB bandwidth, least over the codes (GHz)  5.23   4.82        5.86       4.55          6.17            5.40     4.88    5.57     5.08
output at DC, code 8 (V)                     0.853  0.884       0.813      0.844         0.862           0.776    0.797   0.916    0.929
===========================================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======

vga_ac
~~~~~~

=============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                         tt     ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
=============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
gain at 100 MHz, code 0 (dB)   1.4    1.7         0.8        1.7           1.0             1.6      1.4     1.4      1.1
gain at 100 MHz, code 7 (dB)   7.3    7.7         6.4        7.6           6.7             7.6      7.3     7.3      6.8
peaking, code 0 (dB)           2.4    2.9         1.7        0.6           4.2             2.4      1.9     2.9      2.1
-3 dB bandwidth, code 0 (GHz)  13.70  13.44       14.04      9.50          19.27           14.12    12.12   15.33    12.72
-3 dB bandwidth, code 7 (GHz)  5.36   5.28        5.57       3.26          8.66            5.36     4.57    6.22     5.08
=============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======

cmfb_hold
~~~~~~~~~

==============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                          tt     ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
==============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======
output common mode (V)          0.853  0.886       0.808      0.842         0.865           0.782    0.796   0.916    0.921
common-mode gain with the CMFB  -0.92  -0.98       -0.86      -0.97         -0.88           -0.92    -0.91   -0.94    -0.90
common-mode gain without it     -1.70  -1.92       -1.51      -1.83         -1.56           -1.77    -1.64   -1.77    -1.60
differential gain with it (dB)  4.0    4.6         3.1        4.5           3.4             4.0      3.9     4.1      3.6
==============================  =====  ==========  =========  ============  ==============  =======  ======  =======  ======

slicer_decision
~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~

=====================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                 tt    ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
=====================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
delay, rising (ps)     121   125         117        153           98              121      124     117      127
delay, falling (ps)    124   127         124        153           104             128      129     117      127
output duty cycle (%)  50.2  50.1        50.4       50.0          50.4            50.4     50.3    50.0     50.0
=====================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======

pi_interp
~~~~~~~~~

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
~~~~~~~~~~~~~

==================================  =====  ==============
Figure                              tt     ff_cold_highrc
==================================  =====  ==============
ck0 to clk_d0, code 0 (ps)          745    558
largest slot deviation (ps)         0.005  0.005
largest half-UI spacing error (ps)  0.006  0.004
clk_rt after clk_d0 (ps)            47     43
==================================  =====  ==============

clk_buf_drive
~~~~~~~~~~~~~

================================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                            tt   ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
================================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======
delay into a slicer, rising (ps)  100  101         97         129           78              97       102     97       105
rise into a slicer (ps)           41   38          44         53            33              39       46      37       46
delay into 150 fF, rising (ps)    146  158         136        178           122             150      151     140      150
rise into 150 fF (ps)             118  138         103        128           110             134      127     108      113
================================  ===  ==========  =========  ============  ==============  =======  ======  =======  ======

retimer_timing
~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~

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
~~~~~~~~~~~~

========================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                                    tt    ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
========================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
misordered words at 625 MHz (of 3)        0     0           0          0             0               0        0       0        0
misordered words at 800 MHz (of 3)        0     0           0          0             0               0        0       0        0
q change after div4 falls, earliest (ps)  -148  -164        -136       -197          -118            -152     -150    -144     -155
q change after div4 falls, latest (ps)    -110  -114        -105       -153          -80             -98      -112    -108     -129
========================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======

clkdiv_tran
~~~~~~~~~~~

======================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                                  tt    ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
======================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
div2 period over clock period, 625 MHz  2.00  2.00        2.00       2.00          2.00            2.00     2.00    2.00     2.00
div4 period over clock period, 625 MHz  4.00  4.00        4.00       4.00          4.00            4.00     4.00    4.00     4.00
div2 period over clock period, 800 MHz  2.00  2.00        2.00       2.00          2.00            2.00     2.00    2.00     2.00
div4 period over clock period, 800 MHz  4.00  4.00        4.00       4.00          4.00            4.00     4.00    4.00     4.00
release to first div2 rise (periods)    2.38  2.40        2.37       2.42          2.35            2.39     2.39    2.37     2.38
======================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======

review_r3_polarity
~~~~~~~~~~~~~~~~~~

=====================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                                 tt    ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
=====================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
out_p - out_n 50 ns after +10 uA (mV)  59.3  70.3        41.9       62.0          52.9            51.9     60.6    57.5     58.4
its sign                               1     1           1          1             1               1        1       1        1
residual 6 us to 7 us after (mV)       0.12  0.09        0.14       0.15          0.09            0.09     0.14    0.10     0.15
time to stay within 1 mV (us)          1.52  1.05        2.41       1.89          1.21            1.07     1.88    1.21     2.36
=====================================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======

review_r8_dcoc_corner
~~~~~~~~~~~~~~~~~~~~~

==============================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
Figure                          tt    ss_cold_hv  ff_hot_lv  ss_hot_lowrc  ff_cold_highrc  sf_cold  sf_hot  fs_cold  fs_hot
==============================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
tracking, CTLE 0, VGA 7 (kHz)   11.5  21.8        5.1        6.7           15.1            20.2     6.9     17.0     5.7
tracking, CTLE 15, VGA 0 (kHz)  0.38  0.59        0.24       0.22          0.62            0.54     0.23    0.59     0.24
fast, CTLE 0, VGA 0 (MHz)       0.90  1.42        0.49       0.74          1.06            1.32     0.73    1.12     0.55
fast, CTLE 15, VGA 0 (MHz)      0.19  0.24        0.13       0.15          0.25            0.21     0.15    0.24     0.14
fast, CTLE 0, VGA 7 (MHz)       4.88  7.46        2.59       4.09          5.39            7.18     3.97    5.92     2.91
==============================  ====  ==========  =========  ============  ==============  =======  ======  =======  ======
