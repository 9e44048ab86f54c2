Review checks of the blocks
===========================

Each finding of the design review that the blocks can show has its own short deck, run with
``signoff sim signoff/piro.toml BENCH --corner CORNER`` (``make review`` runs them all). Every
figure below comes from the schematic netlists of this revision, except where a row says
otherwise. The findings on the logic and
the model are checked when those parts are built (see the design review table).

.. list-table::
   :header-rows: 1
   :widths: 8 22 12 58

   * - Finding
     - Bench
     - Corners
     - Result
   * - R2
     - ``review_r2_order``
     - ss_cold, ff_hot
     - Slicers, retimers, divider and demultiplexers (the schematics of slicer, retimer, clkdiv
       and demux4 under the deserializer level), with a different random pattern on every stream.
       ``make review-r2-sweep`` runs the 40 combinations of the 8 reset release instants and the
       data-to-edge spacings of 0, 0.25, 0.5, 0.75 and 1 UI, one deck per spacing with all 8
       release instants, five decks a corner. All ten decks were run at revision 8d164c4, whose
       blocks and deck are those of 7bdf120, each as the target runs it (``signoff sim
       build/review_r2/r2.toml review_r2_sS --corner C``), three at a time. Every one of the 80
       runs gave its word in order, with word start 3, and the word is loaded 5 clock periods
       after d0 samples its data0 (load_cycles_min and load_cycles_max both 5).

       .. list-table::
          :header-rows: 1

          * - Spacing (UI)
            - Misordered words, ss_cold
            - CPU s, ss_cold
            - Misordered words, ff_hot
            - CPU s, ff_hot
          * - 0
            - 0 of 8
            - 386
            - 0 of 8
            - 377
          * - 0.25
            - 0 of 8
            - 474
            - 0 of 8
            - 456
          * - 0.5
            - 0 of 8
            - 485
            - 0 of 8
            - 459
          * - 0.75
            - 0 of 8
            - 422
            - 0 of 8
            - 422
          * - 1
            - 0 of 8
            - 363
            - 0 of 8
            - 412

       CPU is user plus system time of the whole ``signoff sim`` command. Each deck took 6 to
       8 minutes of wall time beside other jobs and 1.3 GB. The 32 ss_cold combinations run
       earlier at 7bdf120 gave the same result. The short bench, one run per release instant with
       the spacings 0, 0.25, 0.5, 0.75, 1, 1, 0 and 1 UI, gave 0 misordered words at both corners
       with the slicer before its present trim.
   * - R3
     - ``review_r3_polarity``
     - tt, ss_cold
     - A +10 uA step of the average photocurrent, DCOC loop fast: in_p - in_n steps by +59.3 mV
       (tt) and +70.1 mV (ss_cold), so a one is positive. The loop brings it back to 0.12 mV and
       0.10 mV, within 1 mV after 1.52 us and 1.25 us. These runs are of the TIA sized for noise,
       on its schematic with the estimated wire loads it then had (revision b69e92f).
   * - R5
     - ``review_r5_cal``
     - tt, ss_cold
     - A trim search with cal asserted, live PRBS of about +-150 mV at 2.5 Gb/s on the far side
       of the series switches, against the same search with the data held still: both land on
       code -0 at tt and at ss_cold, so the live data moves the result by 0 mV. The threshold at
       that code is -0.54 mV (tt) and -0.44 mV (ss_cold), and the kickback left on the latch
       inputs during cal is 0.05 mV at ss_cold.
   * - R7
     - ``review_r7_walk``
     - tt, ss_cold
     - Interpolator 0 and the divider, the code walked from 14 to 34 one step per divided-by-4
       cycle through both select changes: clk_rt 80, div2 40 and div4 20 edges, exactly as
       expected. The narrowest out_p pulses are 739 ps high and 847 ps low (tt), 810 ps and 780 ps
       (ss_cold).
   * - R8
     - ``review_r8_dcoc_corner``
     - tt, ss_cold
     - High-pass corner at 120 uA average, with the TIA sized for noise and the DCOC capacitor
       scaled by the RF ratio (schematic with the estimated wire loads, revision b69e92f). Tracking:
       highest 11.5 kHz at tt, and 0.58 to 22.0 kHz at ss_cold, highest at CTLE code 0 with VGA
       code 7, so under the 30 kHz limit (T3). Fast at ss_cold: 0.20 to 6.46 MHz, 1.23 MHz with
       CTLE code 0 and VGA code 0.
   * - R10
     - ``review_r10_ctle_zero``
     - tt, ss_cold
     - With the TIA sized for noise (schematic, revision b69e92f), the TIA input pole with
       photodiode, bond wire and pad fits to 306 MHz (tt) and 321 MHz (ss_cold). The CTLE zero
       over that pole runs from 1.18 (code 0) to 0.86 (code 15) at tt, within 20% at every code,
       and from 0.92 to 0.53 at ss_cold, within 20% for codes 0 to 3 only. The pole rises about
       5% towards the cold corner while the zero falls, so the zero was centred at tt.
   * - R11
     - ``review_r11_bandwidth``
     - ss_cold
     - Each block into its real next stage, eight slicers at the end, with the TIA sized for noise
       (schematic with the estimated wire loads, revision b69e92f): the CTLE keeps 4.39 to
       5.51 GHz over its codes and the three VGA stages 5.83 to 5.95, 4.95 to 5.03 and 6.24 to
       6.46 GHz, all above 4 GHz. The whole front end at the highest VGA gain reaches 0.76 GHz at
       CTLE code 0, 1.74 GHz from code 12 and 2.35 GHz at code 15.

Model eye at the ends of temperature and supply (R9)
----------------------------------------------------

The model bench fits every corner at -40 and 105 °C with 1.71 and 1.89 V, but the model's eye had
only been compared with the transistors' at the five locked corners' own points. Four ends of the
process corners lie outside them: slow silicon at 1.89 V, cold and hot, and fast silicon at
1.71 V, cold and hot. ``make review-r9-eye`` runs the lane bench at each of them from the locked
corner of the same process and temperature, with the other supply::

   signoff sim signoff/piro.toml lane --corner ss_cold -j 1 --at vdd=1.89 \
       --at iph_pp=100e-6 --at bit_rate=2.5e9 --out build/signoff/r9_ss_cold_1v89

``--at vdd`` sets the deck's ``vdd`` parameter, which feeds every block and source of the lane,
and the bench's own environment, so the model is fitted at the new supply as well (the fit files
are named for it, for example ``ss_cold_m40c_1.89v.params``). The other two ``--at`` settings pin
the stimulus at the corner's own values, so that no stretch point is added. Each point then goes
through the whole bench: fit, training on the model with the logic and the C training code, and
the lane on transistors at the trained codes. Logs and CPU times go to ``build/review_r9``, and
``make review-r9-eye-figures`` prints the figures again from the run folders without running.

The table gives the run of revision db7fb46, 127 bits a point, with the extracted TIA and the
other blocks' schematics. Codes are CTLE / VGA / data / edge, and the trims are those of the data
slicers d0 to d3 and the edge slicers e0 to e3 (32 is -0, 0 is +0). The eye heights are on
transistors and on the model at the same codes and instants, the error is
``eye_height_error_pct`` (``model_agreement``, at most 20%), and the opening is the worst data
slicer's threshold-referred opening on transistors with its share of the eye height. CPU is that
of the whole ``signoff sim`` command, fit included, from ``/usr/bin/time``.

.. list-table::
   :header-rows: 1
   :widths: 14 13 14 7 16 8 10 12 6

   * - Point
     - Codes
     - Trims d0-d3 / e0-e3
     - Bit errors
     - Eye height, transistors / model
     - Error
     - Model sampling minus centre
     - Threshold opening
     - CPU
   * - ss, -40 °C, 1.89 V
     - 15 / 0 / 22 / 7
     - -0 / +0
     - 0
     - 159.1 / 156.3 mV
     - 1.7%
     - -4.6 ps
     - 120.0 mV (75.4%)
     - 538 s
   * - ss, 105 °C, 1.89 V
     - 15 / 0 / 14 / 0
     - -0 / +0
     - 0
     - 187.6 / 190.5 mV
     - 1.6%
     - -25.0 ps
     - 175.1 mV (93.4%)
     - 495 s
   * - ff, -40 °C, 1.71 V
     - 12 / 1 / 62 / 46
     - -0 / +0
     - 0
     - 139.4 / 143.2 mV
     - 2.7%
     - -6.6 ps
     - 128.7 mV (92.3%)
     - 603 s
   * - ff, 105 °C, 1.71 V
     - 12 / 2 / 60 / 45
     - -0 / +0, -0, -0, +0
     - 0
     - 93.5 / 113.1 mV
     - **21.0%**
     - -28.7 ps
     - 81.5 mV (87.2%)
     - 521 s

Every point carried the period with 0 errors, and every fit stayed within its misfit bounds
(``fit_misfit_excess_pct`` -1.5 to -3.6 points). The transistors sampled -3.2, -25.5, -5.6 and
-26.2 ps from their own eye centre, so the model's instant lies within 2.5 ps of theirs at every
point. The eye widths were 0.94, 0.96, 0.93 and 0.74 UI.

The fast hot end at 1.71 V misses ``model_agreement``: the model's eye is 21.0% larger than the
transistors'. It is the smallest eye of the nine points run so far (93.5 mV, 0.74 UI), and the gap
sits in the ones alone. The transistors' lowest ones are 39.8 mV (d1) and 40.8 mV (d3), ones that
follow five and six zeros, where the model puts those slicers' lowest ones at 59.5 mV, while the
highest zero, which follows seven ones, is -53.6 mV on both. The locked ff_hot corner shows the
same shortfall on a larger eye: in the run of the lane document's table (3f03090) its lowest one
is 49.5 mV on transistors and 69.4 mV on the model, and CI's run of 9573189 gives it an error of
15.8%. At 1.71 V the eye shrinks and about the same 20 mV passes the row's 20%. The miss is
measured and open (see the note on the model's eye at fast hot silicon), and no bound was changed
for it.

The slow cold end at 1.89 V agrees far better than the locked ss_cold corner (1.7% against
15.2%), with a smaller eye (159.1 mV against 200.5 mV) and a worst threshold-referred opening of
75.4%, still under the threshold budget's 80%, which is measured only. The slow hot end trained
to the data and edge codes 14 and 0 and samples 25.5 ps ahead of its eye centre, as ss_hot does
at 1.71 V (-26.6 ps).
