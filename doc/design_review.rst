Design review
=============

The plan of the lane was reviewed before any design work, by reading and hand calculation
against the kit's model files. Every finding below was accepted and the plan was changed.
A second reading of the plan and the specification added S1 and S2. The last column gives
the check that covers each finding and where it stands. "Not built yet" means that the part
the check needs does not exist, and the finding is listed in ``signoff/pending``.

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
     - The lane bench fits both delays at its corner and prints ``sampling_minus_centre_ps``, its sampling
       instant minus the transistor eye centre. The model's instant is not built yet.
   * - R2
     - high
     - Four dividers released together start on their own first edges, so a release inside the 600 ps
       span of the phases permutes the word. Training then found no span and still set trained.
     - Retime every slicer onto interpolator 0's clock (rising or falling edge per slicer) and
       demultiplex with one divider in that domain. Training with no error-free span flags a failure.
     - ``make review`` runs ``review_r2_order`` at ss_cold and ff_hot (spacing 0 to 1 UI, 8 reset
       instants). The logic case with zero span is not built yet.
   * - R3
     - high
     - Five inversions from TIA input to VGA output gave inverted data when wired by name, and a DCOC
       amplifier wired the obvious way was positive feedback.
     - A one gives positive in_p - in_n, the signal half drives in_n, and the DCOC gate rises with
       sense_p - sense_n.
     - ``review_r3_polarity``: a +10 uA step gives positive in_p - in_n, then settles below 1 mV. The
       logic case with an offset edge slicer is not built yet.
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
     - Logic bench case with a 0.6 UI eye and 100 ppm. Not built yet.
   * - R7
     - medium
     - A 16-step offset write or a large CDR step moves a select while its weight is not zero, which can
       put a runt on interpolator 0, the clock of the divider.
     - pi_decode walks every change one step per 156.25 MHz cycle.
     - ``review_r7_walk`` walks interpolator 0 and the divider through 16 steps and counts divider edges.
       The logic assertion is not built yet.
   * - R8
     - high
     - With the DCOC corner at 1 MHz, PRBS31 wanders by a quarter of the swing, and the model had no
       high-pass.
     - Two DCOC settings, near 1 MHz for bring-up and at most 30 kHz for tracking, and a limit comparator.
     - ``review_r8_dcoc_corner`` gives the corner in each setting at the lowest and highest gain codes.
       The model soak is not built yet.
   * - R9
     - high
     - Only offsets and the interpolator table drifted in the soak, so the codes survived drift by
       construction.
     - Fit pulse response, noise, offsets and interpolator table at both ends of temperature and supply.
     - Soak at ss_hot and ss_cold with codes from the opposite end. Not built yet.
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
     - ``review_r11_bandwidth`` at ss_cold. The bandwidth row needs the afe bench, not built yet.
   * - R12
     - medium
     - Benches share no results, so CI fits and trains 19 times and ran past 30 minutes.
     - Drift is fitted in model mode only, and each bench's minutes is twice its share.
     - CI prints its wall time, and the lane bench has its minutes set. The other benches are not built yet.
   * - R13
     - medium
     - A training probe costs 0.7 to 1.1 us with traffic, crossings and relock, not 0.41 us.
     - Train on 16 codes with four-step bisection.
     - The train_time row. Not built yet.
   * - S1
     - medium
     - Training scores a code by its total error-free span, while sampling returns to a fixed offset of 16
       steps, which can lie 3 steps from the early edge of the winning span (code A: 13 to 31, code B:
       8 to 24; A wins with 37 ps of early margin where B gave 100 ps).
     - Training scores each code by the smaller of its two margins from the operating offset, or writes
       the middle of the winning span as the operating data offset.
     - Training code and its logic-bench case (asymmetric spans). Not built yet.
   * - S2
     - medium
     - The demultiplexer outputs are captured by the synthesised logic on the same div4 edge that
       launches them, so a clock-tree delay near the output delay makes the 32 flip-flops take a mix of
       two words, and a generic input delay in the flow hides the race.
     - demux4 launches q on the falling edge of div4 and the logic captures on its rising edge. The
       flow constrains these inputs with the minimum and maximum delays measured in ngspice at the slow
       and fast corners, clock path included.
     - The demux4 launch edge is in the netlist and its bench. The flow constraints are not built yet.
