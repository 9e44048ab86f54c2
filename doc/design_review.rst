Design review
=============

The plan of the lane was reviewed before any design work, by reading and hand calculation
against the kit's model files. Every finding below was accepted and the plan was changed.
A second reading of the plan and the specification added S1 and S2, and a reading of the plan
against the first lane on transistors added T1 to T5. A reading of the first trained lane, its
eyes, training trace, logic and CI run added U1 to U5, and a check of the changed plan by hand
calculation added V1 to V4. A reading of the lane with the linear equaliser added W1 to W9, and
a second reading of the changed plan X1 to X4. The last column gives the check that
covers each finding and where it stands. "Not built yet" means that the part the check needs
does not exist, and the finding is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 28 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Check and state
   * - R1
     - high
     - The transistor lane took its interpolator code from a model whose data ran 100 ppm fast, so it
       sampled wherever training ended. The model had no absolute clock insertion delay.
     - Fit absolute data-path and clock-path delays at each corner, and end training with a segment at
       exactly four times the clock rate from the lane bench's own data phase.
     - The model carries both delays, fitted at each corner (``model`` bench; the lane model's timing
       section). The ``lane`` bench trains on the model at its corner, ends with 20 us at 0 ppm from
       its own data phase and runs the transistors at the settled codes. It prints
       ``sampling_minus_centre_ps`` (-51 ps to +1 ps over the corners) and
       ``model_sampling_minus_centre_ps``.
   * - R2
     - high
     - Four dividers released together start on their own first edges, so a release inside the 600 ps
       span of the phases permutes the word. Training then found no span and still set trained.
     - Retime every slicer onto interpolator 0's clock (rising or falling edge per slicer) and
       demultiplex with one divider in that domain. Training with no error-free span flags a failure.
     - ``make review`` runs ``review_r2_order`` at ss_cold and ff_hot (spacing 0 to 1 UI, 8 reset
       instants). Logic bench case ``no_span``: training with no error-free span at any code sets the
       training-failed flag and leaves trained low. ``make review-r2-sweep`` ran all 40 spacing and
       release combinations at ss_cold and ff_hot on the schematic at 8d164c4: 0 misordered words,
       and the word is loaded 5 clock periods after d0 samples data0 in every run.
   * - R3
     - high
     - Five inversions from TIA input to VGA output gave inverted data when wired by name, and a DCOC
       amplifier wired the obvious way was positive feedback.
     - A one gives positive in_p - in_n, the signal half drives in_n, and the DCOC gate rises with
       sense_p - sense_n.
     - ``review_r3_polarity``: a +10 uA step gives positive in_p - in_n, then settles below 1 mV. Logic
       bench case ``edge_retrim``: the background loop re-trims an edge slicer given a 12 mV offset. The
       fit reads the DCOC loop's sign from its phase, and the planted fault with the sense inputs swapped
       makes the ``train_time`` row fail on the model.
   * - R4
     - high
     - The operating point was taken with the PRBS source at its first bit, 50 uA from the average, and
       the DCOC capacitor could not recover within the run.
     - The photocurrent holds iph_avg at t = 0, and its 16 lead-in bits start one bit later.
     - The lane bench prints ``mean_diff_mv``, the mean of in_p - in_n over the compared period.
   * - R5
     - medium
     - A short across the VGA outputs for offset calibration fights live data or costs bandwidth.
     - Series switches isolate each slicer under cal, and a shunt ties its latch inputs to vcm.
     - ``review_r5_cal`` trims a slicer through its switches with live PRBS beyond them.
   * - R6
     - medium
     - Margin probes corrupt data samples and the CDR votes on them, dragging the edge phase.
     - During a probe only the integral path turns the phase, and the CDR relocks afterwards.
     - Logic bench cases ``probe_tracking`` (0.6 UI eye, 100 ppm: lock held, the edge code stays within
       2 steps, no error outside the probes) and ``probe_span`` (the bisected span against a scan that
       relocks between points).
   * - R7
     - medium
     - A 16-step offset write or a large CDR step moves a select while its weight is not zero, which can
       put a runt on interpolator 0, the clock of the divider.
     - pi_decode walks every change one step per 156.25 MHz cycle.
     - ``review_r7_walk`` walks interpolator 0 and the divider through 16 steps and counts divider edges.
       The logic bench checks in every case that a select changes only at zero weight (``select_walk``
       adds random 16-step writes, Kp = 4 and the wrap), and ``make rtl-check`` walks 2,000 random
       targets. The planted logic fault turns the walker the wrong way round.
   * - R8
     - high
     - With the DCOC corner at 1 MHz, PRBS31 wanders by a quarter of the swing, and the model had no
       high-pass.
     - Two DCOC settings, near 1 MHz for bring-up and at most 30 kHz for tracking, and a limit comparator.
     - ``review_r8_dcoc_corner`` gives the corner in each setting at the lowest and highest gain codes.
       The model carries the high-pass in both settings with the sink's range, and the soak runs PRBS31
       from the all-ones seed (rows ``soak_errors``, ``soak_retrains``).
   * - R9
     - high
     - Only offsets and the interpolator table drifted in the soak, so the codes survived drift by
       construction.
     - Fit pulse response, noise, offsets and interpolator table at both ends of temperature and supply.
     - The ``model`` bench fits both ends of temperature and supply at every corner and the soak
       interpolates along its sweep. Soaks at ss_hot and ss_cold with codes trained at the opposite end
       are in the lane model's document (drift at the slow corners). ``make review-r9-eye`` runs the
       lane bench at the four process ends that no locked corner holds (review checks, R9). At db7fb46
       each point carried the period with 0 errors, and the model's eye was within 2.7% of the
       transistors' at three of them and 21.0% high at ff, 105 °C, 1.71 V (item ``review-r9-eye``).
   * - R10
     - high
     - The CTLE's low-pass pole sat on the TIA pole, which puts its zero B times lower, so the boost was
       spent below 320 MHz.
     - The zero sits on the TIA input pole and the low-pass pole B times higher.
     - ``review_r10_ctle_zero`` prints the zero-to-TIA-pole ratio at each code.
   * - R11
     - high
     - The bandwidth budget was set at typical, while the kit's inverters are 1.4 to 1.5 times slower at
       ss_cold.
     - Budget at ss_cold: boost of 10 and four stages of at least 4 GHz there.
     - ``review_r11_bandwidth`` at ss_cold, and the bandwidth row of the afe bench at the trained codes.
   * - R12
     - medium
     - Benches share no results, so CI fits and trains 19 times and ran past 30 minutes.
     - Drift is fitted in model mode only, and each bench's minutes is twice its share.
     - CI prints its wall time, and every command bench has its minutes set to about twice its measured
       share (``lane``, ``model``, ``logic``).
   * - R13
     - medium
     - A training probe costs 0.7 to 1.1 us with traffic, crossings and relock, not 0.41 us.
     - Train on 16 codes with four-step bisection.
     - The ``train_time`` row at every corner (model), and the training trace plot at tt.
   * - S1
     - medium
     - Training scores a code by its total error-free span, while sampling returns to a fixed offset of 16
       steps, which can lie 3 steps from the early edge of the winning span (code A: 13 to 31, code B:
       8 to 24; A wins with 37 ps of early margin where B gave 100 ps).
     - Training scores each code by the smaller of its two margins from the operating offset, or writes
       the middle of the winning span as the operating data offset.
     - Training scores each code by the smaller of its two margins. Logic bench case
       ``asymmetric_spans``.
   * - S2
     - medium
     - The demultiplexer outputs are captured by the synthesised logic on the same div4 edge that
       launches them, so a clock-tree delay near the output delay makes the 32 flip-flops take a mix of
       two words, and a generic input delay in the flow hides the race.
     - demux4 launches q on the falling edge of div4 and the logic captures on its rising edge. The
       flow constrains these inputs with the minimum and maximum delays measured in ngspice at the slow
       and fast corners, clock path included.
     - The demux4 launch edge is in the netlist and its bench. ``s2_input_delay`` measures the bits'
       change after the logic's clock edge, clock path included, at the four extreme corners: 3.047 ns
       to 3.138 ns. The flow's SDC takes the smallest as ``-min`` and the largest as ``-max``.
   * - T1
     - high
     - At the measured rates (about 12 us a device a Newton iteration, 3,500 devices, 4.3 iterations a
       point, 114 points a ns) the lane's 77 ns transient alone costs about 26 CPU minutes, and CI
       reaches 85 to 95 minutes once the model and its faults join.
     - Stop the lane once the last compared word is captured, take the static decoders out of the analog
       leaves, take the interpolator code from the model's fitted delays, and hold the lane bench to 30
       CPU minutes at its slowest corner.
     - The note on the lane's simulation time gives the cost of each level and each lever with its
       figure. The interpolator code now comes from training on the model, so the lane bench runs no
       fit on transistors. It still takes about 53 CPU minutes at ff_cold (open). CI prints its wall
       time.
   * - T2
     - high
     - A walk of all 128 codes costs 8 to 33 CPU minutes a corner, against a 5-minute fit.
     - Fit one 16-step segment and place the other seven by the measured delays of the eight input
       phases, and check this once against a full walk at tt.
     - ``make pi-table-check`` at tt: the segment-based table lies within 0.46 ps of the full walk
       (0.29 ps rms), recorded in the document on the model's fits.
   * - T3
     - high
     - Moving the TIA pole down takes more RF, and the DCOC loop gain follows the DC transimpedance, so
       the tracking corner would rise past 30 kHz at ss_cold.
     - Scale the DCOC integrator's gain down by the RF ratio, and rerun the R8 and R3 checks after the
       resize.
     - The DCOC integrating capacitor grew by the RF ratio (1.48, 11.4 pF at tt). ``review_r8_dcoc_corner``:
       highest tracking corner 11.5 kHz at tt and 22.0 kHz at ss_cold. ``review_r3_polarity``: a
       +10 uA step gives +59.3 mV (tt) and +70.1 mV (ss_cold), and the loop brings it back.
   * - T4
     - medium
     - The bang-bang CDR votes on a whole word and acts a word or two later, so its limit cycle is
       (2 x latency + 1) x Kp steps, larger than the dither budget.
     - Budget the dither by that formula with the latency counted from the RTL.
     - The logic's document counts the latency as 2 words, and logic bench case ``dither`` holds the
       peak-to-peak code in lock to 5 steps at Kp = 1. The budget (``python3 -m budget``) takes the dither
       as 62.5 ps at Kp = 1 and a latency of 2 words.
   * - T5
     - medium
     - The TIA's locked row reads a gain at 1.25 GHz against 100 MHz (negative), while ``tia_ac`` printed
       a positive loss under the same name.
     - The row's figure is the gain relative to 100 MHz with the CTLE and the first VGA stage as load,
       and ``tia_ac``'s figure gets another name.
     - ``tia_ac`` prints ``tia_rolloff_1g25_db``. The TIA is drawn and ``signoff/tia.toml`` judges
       ``channel_loss.loss_1g25_db`` on the extracted TIA. The schematic sized for noise gives
       -12.09 dB at tt. The extracted figure is in the open items while the layout's own
       input capacitance is brought down.
   * - U1
     - high
     - The TIA sized for noise swings about 0.75 V peak to peak at 100 uA on its signal half, and the
       CTLE's main inverter and low-pass copy limit on it. Codes then score alike, the VGA stays at
       code 0, the eye varies eightfold over the corners and training settles on CTLE 8 at ss_cold,
       where the bandwidth is 1.42 GHz.
     - A res_high_po divider (3 kohm in series, 1.9 kohm to a self-biased inverter, about 0.44)
       ahead of both CTLE inverters, its 113 fF MIM sized over the gates' Miller load so the tap is
       flat at ff_hot and rises about 1.3 dB by 2.5 GHz at the slow corners. The VGA's load steps
       went from 0.9 to 0.7 unit. A first try with 65 fF added a pole and took the model's eye
       20.2% above the transistors' at ff_hot, so it was not kept.
     - ``make equalizer-linearity`` prints the CTLE's input swing and the 1 dB compression input of
       the CTLE and the first two VGA stages (outside the sign-off run). At 2e22e9b the CTLE stays
       within 0.3 dB of its small-signal gain at 100 uA at tt, ss_hot and ff_hot, and expands by
       up to 2.2 dB at ss_cold. The ``bandwidth`` row is met at both slow corners (2.59 and
       3.30 GHz at CTLE 15 / VGA 0), and the planted MIM slip
       (``tests/faults/ctle_divider_cap.patch``) must fail it. With the VGA floor in training (V1)
       the lane's eye spans 118.8 mV (ff_hot, VGA 2) to 205.8 mV (ss_hot, VGA 0), a factor of
       1.73, in CI's run of 9573189 (README's lane table). Open: the second VGA stage still
       compresses past 1 dB at CTLE 0 / VGA 7 at the slow corners and four crossed corners (item
       ``equaliser-linearity``).
   * - U2
     - high
     - The margin scan measures the eye's width on its centre line, which a limiting or a large eye
       hardly changes, so the scores can't rank amplitude and the VGA is never trained.
     - The logic adds a probe offset of K trim steps (register ``PROBE_OFFSET``, 10 steps or about
       20 mV) to two data slicers and takes it from the other two while a training probe runs.
     - Logic bench cases ``probe_offset`` (every probe at the offset, every trim restored, the edge
       slicers never moved) and ``probe_cut_short`` (reset, soft reset and time-out). The training
       traces at tt, ss_hot and ss_cold (``make training-plot``) now separate the VGA codes.
   * - U3
     - medium
     - The transistors sample about 50 ps ahead of their own eye centre at both slow corners, and the
       model places the same code 20 to 25 ps later than the transistors.
     - Training scores a code by half its error-free span and writes the middle of the winning span as
       the operating data offset. The model's data-path delay adds the CTLE's large-signal lag, taken
       from the bit-rate transient that fits the CTLE's polynomial. The remaining gap at the slow
       corners was the clock, not the data path: the fit's clock deck stood in MIM for three of the
       four interpolators, and MIM follows the capacitor corner. The clock delay now comes from a
       short run of the lane's own clocking level (note on the model's clock at the slow corners).
     - The lane's ``sampling_minus_centre_ps`` and ``model_sampling_minus_centre_ps`` in the README's
       lane table. In CI's run of 9573189 the transistors sample -39.8 ps (tt), -26.6 ps
       (ss_hot), -10.4 ps (ss_cold), +5.6 ps (ff_cold) and -7.4 ps (ff_hot) from their eye centre,
       and the model's instant lies 0.9 to 2.2 ps from theirs at every corner.
   * - U4
     - high
     - Word-rate sums timed as single-cycle paths on the 6.4 ns clock miss setup by 12.66 ns at the
       slow library corner, and the flow skipped the repair after global routing and the antenna
       repair after detailed routing.
     - Everything that acts once a word loads in one of the word's two cycles and is timed over two
       cycles (``flow/word_rate.sdc``), the time-out count is split with a registered borrow, the
       state was cut from 2,196 to 2,034 flip-flops, and both repair steps are back on. The CDR's
       latency is now 3 words.
     - The six flow rows, with ``antenna_nets`` printed. In CI's run of 432c571 setup at the slow
       corner was -2.02 ns, at a loop filter register whose generated name kept it out of its
       word-rate group. The groups now also find a register by the net it drives, and in CI's run
       of 90e43a3, and again in that of 9573189, the logic routes with no violation and no antenna
       net, setup +0.11 ns (slow) and +2.05 ns (fast), hold +0.30 ns and +0.13 ns.
   * - U5
     - medium
     - The DCOC fault reruns the 22-minute model bench at every corner, so CI takes 90 to 100
       minutes.
     - The model bench fits the corner's own point and brings the lane up first, and runs the drift
       fits and the soak only after bring-up succeeded.
     - The DCOC fault's model bench at tt took 5.7 CPU minutes against 20.0 before (document on the
       model's fits). CI prints its wall time: 4,441 s on 8 cores for 90e43a3, with the four
       faults of ``signoff/piro.toml`` taking 458 s and the flow bench, last in the spec group,
       2,218 s, and 5,370 s for 9573189 beside other work on the machine. With nothing else
       running, CI's run of 9af7761 took 1,816 s: spec group 1,542 s, of which the flow bench
       909 s, and faults 221 s. Met.
   * - V1
     - high
     - With a linear CTLE the codes 8 to 14 differ by under a step at ss_cold, and a tie rule that takes
       the middle of the tied set lands near CTLE 10, where the bandwidth is about 1.58 GHz.
     - Among scores within one step of the best the larger CTLE code wins, and a trained code at the
       top of its range is reported. The VGA code is no longer chosen by the tie rule: at the fast
       corners every VGA code scored within about a step, so the rule kept VGA 0 or 1 everywhere.
       Training now takes the VGA floor, the smallest code whose eye stays open at the centre with
       the probe offset at 18 steps (note on the VGA floor).
     - The ``bandwidth`` row at both slow corners. The simulator prints a note when the CTLE trains to
       code 15. Logic bench case ``vga_floor`` (a fifth of the photocurrent trains a larger VGA code).
       The rule that took the larger CTLE code was withdrawn by W1. The larger code now only comes
       first among equal scores when training picks the three codes for the vertical scan, which
       keeps the slow corners above the bandwidth row (note on the vertical rule and the
       bandwidth row).
   * - V2
     - high
     - The lanes stay at 40 to 55 CPU minutes each, and a 1.25 Gb/s lane would add a job of over 40
       minutes that can't be split.
     - The lane's transient runs under KLU, long sweeps and the crossed corners are make targets
       (``make crossed-corners``, ``make review-r2-sweep``), and the 1.25 Gb/s lane is not in CI.
     - The note on the lane's simulation time compares KLU with Sparse at every lane point. CI
       prints its wall time.
   * - V3
     - medium
     - The split adds a word of latency, so the dither grows to 7 steps (87.5 ps) at Kp = 1, and the
       code handed to the lane can sit 3.5 steps from the loop's mean.
     - The latency is recounted from the RTL (3 words), the budget takes 87.5 ps of dither, and the
       lane is handed the edge code averaged around the circle over the last 64 words.
     - Logic bench case ``dither`` (at most 7 steps), ``make budget``, and the lane's
       ``settled_code_span``, tested at the 127-to-0 wrap in ``tests/test_code_circle.py``.
   * - V4
     - medium
     - A skew trim that freezes the CDR drifts 1.3 ps a word at 100 ppm, and the data phases give no
       edge votes.
     - The trim runs as the probes run, compares the four edge phases in one window and trims the data
       phases from each data slicer's error count.
     - Not built yet: the skew trim is further work.
   * - W1
     - high
     - V1's tie rule trains tt, ss_hot and ss_cold to CTLE 15, whose zero sits near half the TIA pole
       at ss_cold (DC gain 0.072 against 0.48 at code 0), so a one reaches about +400 mV after a
       transition and sinks to about +60 mV in a run.
     - Among scores within a step of the best, the code with the larger vertical opening at the
       operating phase wins; V1's rule is withdrawn, and the CTLE's codes keep the zero on the TIA
       pole at each corner.
     - Built in training (``train/train.c``) and the logic bench (case ``vertical_choice``). In CI's
       run of 7e03a28 the lane trained to CTLE 11 (tt), 13 (ss_hot and ss_cold), 11 / VGA 1
       (ff_cold) and 6 / VGA 1 (ff_hot), no corner at its top code, with the bandwidth row at
       2.08 GHz (ss_hot) and 2.66 GHz (ss_cold). The CTLE's codes keep the zero on the TIA pole at
       the trained code at tt only (``review_r10_ctle_zero``). A CTLE whose zero sweeps across the
       pole with the code (f3444d3) put codes on the pole at every corner, but with the vertical
       rule it trained the slow corners to CTLE 4 and 9 and missed the bandwidth row, so it was
       taken out (note on the CTLE zero across the corners). Item ``review-r10``.
   * - W2
     - high
     - The DCOC nulls the mean of in_p - in_n while the levels of ones and zeros are not symmetric, so
       the eye's vertical centre lies 45 mV below the threshold at ss_cold and its threshold-referred
       opening is 55% of the eye height.
     - Every lane run prints each data slicer's lowest one, highest zero, mean, threshold at its
       trained trim, and the opening against that threshold and against zero. The threshold is then
       centred in the eye.
     - The lane bench prints the figures on transistors and on the model (``doc/lane.rst``, Slicer
       openings), and a goal holds the worst slicer's opening against its own threshold at 80% of
       the eye height at every corner (``threshold_opening``). Training sets a slice level, a
       common threshold offset on the four data slicers, to the eye's vertical centre. In CI's run
       of 7e03a28 the worst slicer opens 95.2% (tt), 98.6% (ss_hot), 99.3% (ss_cold, slice level -7,
       65.7% against zero), 94.0% (ff_cold) and 89.7% (ff_hot), and 94.6% and 98.3% at the
       stretch points; it was 55.2% at ss_cold before. Item ``slice-shift-ss-cold`` gives the
       uncertainty of the threshold at ss_cold.
   * - W3
     - medium
     - At the top CTLE codes the low-pass branch cancels most of the main path at DC, so mismatch
       moves the DC gain, the DCOC's loop gain and the low-frequency level by large factors.
     - A fixed-seed mismatch run of the whole front end at the trained codes at ss_cold, tt and
       ff_hot.
     - ``make frontend-mismatch`` (``doc/frontend_mismatch.rst``), 20 samples a corner at 6212427,
       extracted TIA. No sample lost the sign of the DC gain, but at ss_cold 3 of 20 left the DCOC's
       range at 70 uA (5 of 20 with the limit comparator before W8's fix) and 7 of 20 fell below
       63 dBohm, because the chain's offsets reach the TIA
       output divided by the CTLE's DC gain at code 15. A CTLE whose top code keeps 2.1 times the DC
       gain (f3444d3) left 0 of 20 samples out of range or below 63 dBohm at ss_cold, but missed
       the bandwidth row with the vertical rule and was taken out (note on the CTLE zero across
       the corners). The run was not repeated at the codes trained now (CTLE 13 at ss_cold). Items
       ``frontend-mismatch-range`` and ``frontend-mismatch-gain``, with the fixes in the note on
       the DCOC's range under mismatch.
   * - W4
     - medium
     - The probe offset and the VGA floor are counted in trim steps, and the step runs from about
       1.6 mV at ss_hot to 3.2 mV at ff_cold, so the fast corners are judged against an eye twice as
       tall.
     - The probe offset and the floor are set in mV, from a step that tracks by design or that
       calibration measures against a known voltage.
     - The probe offset and the floor moved off the trims onto the slice DACs and are set in mV
       through the slice step at tt (5.6 mV), so the trim step no longer enters: logic bench cases
       ``heights_trim_low`` and ``heights_trim_high`` give the same heights (0, 22.4 and 44.8 mV)
       at trim steps of 1.6 and 3.2 mV. ``slicer_trim`` at the five corners (c73491c, schematic)
       gives a slice step about zero of 4.34 mV (ss_hot) to 7.34 mV (ss_cold), a spread of 1.69
       against the trim's 1.88, so the heights land at 0.78 to 1.31 of their value in mV. Item
       ``slice-step``.
   * - W5
     - high
     - The planted fault of the common-mode hold stopped the afe bench at ss_hot in the fit, and a
       stopped bench is no catch, so the sign-off read OPEN with every row met.
     - A fit past its bound goes on with what it fitted, and every bench that fits prints
       ``fit_misfit_excess_pct``, which a goal holds at or below zero. The make targets that keep a
       fitted figure outside sign-off run the fits strict (``PIRO_STRICT_FITS=1``) and stop.
     - The faults check of ``signoff/piro.toml`` and the goals on the ``*_fit_misfit`` rows. In CI's
       run of 9af7761 the fault failed transimpedance at ss_hot with 59.4 dBohm. With the vertical
       scans, training first gave up on that fault with no open code at VGA 0 and the bench printed
       nothing (CI's run of 456c628, SIGNOFF FAIL); training now raises the VGA before it gives up
       (note on training with a weak input), and in CI's run of 7e03a28 the fault fails
       transimpedance at ss_cold with 60.3 dBohm.
   * - W6
     - medium
     - The budget's figures cited runs of 7b6a89e, the datasheet described a replaced score, the model
       document gave the dither at two words, and the slicer benches took their common mode from a
       standard-Vt inverter.
     - The budget's figures files are written by ``python3 -m budget.generate`` from the folder of a
       whole sign-off run, the documents follow the design, and the slicer benches take their common
       mode from the chain's own ``cmfb`` block.
     - ``make budget-figures`` on CI's run of 9af7761, then ``make budget``; the ``slicer_offset``
       row (2.4 to 5.9 mV in the same run). The README now cites CI's run of 7e03a28, after the
       slice level changed the trained codes, and the figures files were not written again from
       it (item ``budget-figures``).
   * - W7
     - high
     - At three words of latency the CDR's jitter transfer peaks by 8.3 dB and its tolerance falls to
       about 0.045 UI pp near 4.8 MHz, against 0.15 UI pp in the STM-16 mask (0.107 and 0.114 UI pp
       at ss_hot and ss_cold with the budget's figures from CI's run of 9af7761).
     - The loop's gains switch to tracking values after training, and a tolerance bench on the model
       sweeps sinusoidal jitter.
     - Not built yet, item ``jitter-tolerance``.
   * - W8
     - medium
     - The DCOC's limit flag rises at 143.5 to 177 uA of average photocurrent, against 200 uA, and at
       19.96 uA at ss_cold at the low end.
     - The sink and its flag cover 20 to 200 uA at every corner with margin, and the fit prints the
       range.
     - ``make dcoc-range`` fits the model and brings the lane up at 20 uA and 200 uA average at every
       corner and takes the front end's operating point there (``doc/dcoc_range.rst``). The sink
       carried 198 to 200 uA at every corner, so the limit comparator, not the sink, set the range.
       Its replicas now have the sink's 1 um length, against 1.05 uA and 26 uA references, and at
       9401015 the fitted trips lie at 7.93 to 11.21 uA and 236.3 to 287.9 uA, the model trains at
       both ends at every corner with the flag low, and over 20 mismatch samples the low trip stays
       at or below 14.0 uA (ss_cold) and the high trip between 223.9 uA (ff_hot) and 291.4 uA
       (ss_hot), below the sink's reach of 332 uA there (extracted TIA). Met.
   * - W9
     - high
     - ``make lane`` on a clean clone stopped after 3 s because it built neither the layout nor the
       model.
     - ``make lane`` depends on the model and the layout, and so do the block benches, the review
       checks, the plots and ``make signoff``.
     - ``tests/test_makefile.py`` (a dry run on a tree without a build folder), and ``make lane`` on
       a clean clone with an empty HOME.
   * - X1
     - high
     - The trims span about +-50 mV at ss_hot, and the eye's edges lie up to 145 mV from zero, so a
       vertical scan or slice level through the trims clamps silently.
     - The slice level and the vertical scan get a threshold range of their own, or the scan passes
       and fails at fixed heights inside the trims' range, and a scan at its limit raises a flag.
     - Built. Two 6-bit slice DACs drive a slice pair in each data slicer, and ``slicer_trim``
       shows a range of +-161 mV or more at every corner (c73491c, schematic). A vertical scan
       whose clean end reaches +31 or -32 raises ``slice_scan_limit`` and ranks below every scan
       that found both edges (logic bench case ``slice_scan_limit``, with the eye made taller
       than the range).
   * - X2
     - high
     - A vertical rule applied to the VGA would take the top gain, and a vertical scan of every tied
       code would take training past 350 us.
     - The vertical rule acts only among the best three tied CTLE codes at one VGA code, and the floor
       alone chooses the VGA code.
     - Built. Training scans the best three tied CTLE codes at the VGA code of the CTLE scan and
       never applies the vertical rule to the VGA, which the floor alone chooses. The scans add
       about 80 us: reset to trained took 245.6 to 279.6 us over the corners in CI's run of
       7e03a28, against 400 us and the training time-out of 350 us.
   * - X3
     - high
     - The opening of W2 measured against zero can't see a slice level that moves the thresholds.
     - Each data slicer's opening is taken against its own threshold at its trim and slice level,
       with the zero-referred figure kept.
     - Built in the lane bench on transistors (the fit's characterised thresholds at the trained
       trim, plus the shift at the slice level from the fit's eight characterised slice levels)
       and on the model (the model's own thresholds), ``doc/lane.rst``, Slicer openings. At ss_cold
       the shift at a slice level from a single slicer and from the samplers level differ by up to
       13 mV (item ``slice-shift-ss-cold``).
   * - X4
     - medium
     - Calibration never sees a known voltage, so nothing in the logic can set a probe in mV.
     - The trim and slice-level steps track over the corners by design, or calibration measures the
       step against a known voltage.
     - The slice pair's gates sit at the input common mode, so the step was meant to track by design.
       A pair of the input pair's size tracked within 7% but halved the latch's integration gain
       and left 12.1 mV of residual offset at ss_cold, so the pair is half size, and its step about
       zero runs from 4.34 to 7.34 mV over the corners and bends beyond +-8 levels at the slow
       corners (``slicer_trim`` at c73491c, note on sizing the slice pair). No calibration against a
       known voltage is built. Item ``slice-step``.
