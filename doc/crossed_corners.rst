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

Each block is judged by its shortest bench. Two benches were too long for eight corners and
have short forms in ``review/``. ``pi_linearity`` walks all 128 interpolator codes in about an
hour, so ``review/pi_interp.sp`` runs the same circuit at every fourth code of the first even
and odd segments (codes 0 to 32), which shows the mixing inside a segment and across a select
change. ``retimer_timing`` walks down 41 data offsets in each setup and hold search and took
974 CPU s at ss_cold_hv, so ``review/retimer_bisect.sp`` bisects the same grid with the same
circuit and pass rules. At ss_cold_hv the two gave the same clock-to-q, setup and hold to the
picosecond, and the bisection took 208 CPU s. ``clocking_skew`` (342 CPU s at tt) was run at tt
alone, since ``pi_interp``, ``clk_rx_delay`` and ``clk_buf_drive`` cover its blocks.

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
     - 20 s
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
     - 6 s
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
     - 2 s
     - output duty cycle 49% to 51%
   * - pi
     - ``pi_interp``
     - 96 s
     - every step of four codes positive and codes 0 to 32 exactly one quarter period; note when
       code 8 lies more than 5% of a segment from its middle
   * - clk_buf
     - ``clk_buf_drive``
     - 8 s
     - rise into a slicer within 60 ps
   * - retimer
     - ``retimer_bisect``
     - 208 s (ss_cold_hv)
     - setup within 110 ps and hold within 20 ps, the figures the retiming plan was checked
       with; fail beyond 300 ps or 100 ps
   * - demux4
     - ``demux4_order``
     - 320 s
     - no misordered word at 625 MHz or 800 MHz
   * - clkdiv
     - ``clkdiv_tran``
     - 36 s
     - div2 and div4 at exactly 2 and 4 clock periods at both rates
   * - DCOC loop
     - ``review_r3_polarity``
     - 41 s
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
configuration at tt, as a reference from the same revision, and the ff_cold and ff_hot columns of
``pi_interp`` come from ``make crossed-reference``, which adds the two short benches to
``signoff/piro.toml`` at the locked fast corners.

Verdicts
~~~~~~~~

VERDICTS_PLACEHOLDER

No block stopped working at any crossing we ran. The divider divides by exactly 2 and 4 at both
clock rates, the demultiplexers put every word in order, the slicer decides a 1 mV input within
348 ps at worst (ss_hot_lowrc, against 392 ps at ss_cold), the retimer needs at most 90 ps of
setup and 20 ps of hold, the bias gives 3.80 uA to 4.06 uA, and the DCOC loop keeps its sign and
settles to within 0.15 mV of its level at every crossing. The notes in the table are the
following.

- ``pi_interp``: code 8, the middle of the first segment, lands at 0.595 of the segment at
  ff_hot_lv and 0.611 at sf_hot, 19 ps and 22 ps late, and at 0.445 at fs_cold (11 ps early),
  against 7 ps late at tt and 6 ps early at ss_cold_hv. The bend inside a segment follows the
  ratio of pfet to nfet strength, as the clocking document says, and the skewed corners move
  that ratio further than any locked corner. The steps of four codes stay between 2.5 and 5.1 LSB,
  so the interpolator is still monotonic at this resolution, and no row judges its linearity. The
  model takes its step table from a walk at each corner, so the training sees the same bend.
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

Equaliser
~~~~~~~~~

The CTLE, VGA stage and CMFB were run as they stand at e610711, and the redesign of the equaliser
has to be checked against the same crossings. The figures it must hold or improve on are these:

- The CTLE zero against the TIA pole (the ``ctle_ac`` rows "zero over the TIA's fitted pole",
  which give the same ratios as ``review_r10_ctle_zero`` at tt). At ff_hot_lv and ff_cold_highrc
  the zero sits 1.25 to 1.70 times above the pole at every code, so R10 is missed over the whole
  range there, and the TIA loses 13.5 dB and 14.3 dB from 100 MHz to 1.25 GHz at those corners
  against 12.4 dB at tt. At ss_cold_hv and ss_hot_lowrc the zero falls to 0.61 to 0.70 of the pole
  at codes 8 and 15, as at ss_cold. The note on the CTLE zero at the fast crossed corners has
  the figures and the cause.
- The chain's trip point, which runs from 0.797 V (sf_hot) to 0.929 V (fs_hot) at the CTLE
  output, against 0.821 V to 0.857 V at tt and ss_cold in the equaliser's document, with the
  slicer's input pair,
  the CMFB's sensed common mode and the DCOC amplifier's input pair all sitting on it.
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

TABLES_PLACEHOLDER
