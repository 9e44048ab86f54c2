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
