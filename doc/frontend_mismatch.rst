Front end under mismatch at the trained codes
=============================================

At the top CTLE codes the low-pass branch takes away most of the main path at DC, so device
mismatch can move the front end's DC gain, the DCOC's loop gain and the DC levels by large
factors (the design review, fourth reading, W3). The DCOC closes around the whole chain and
corrects at the TIA input, so every offset of the CTLE and the VGA between the two halves
reaches the TIA output divided by the CTLE's DC gain, and the sink has to carry it as extra
current. We ran the whole front end with fixed-seed mismatch at the codes that the lane trained
to, to see whether the DC gain keeps its sign and whether the DCOC stays in its range.

The runs are not part of CI. The deck, ``review/frontend_mismatch.sp``, is run through
``review/frontend_mismatch.toml``, which includes ``signoff/piro.toml`` and adds this one bench.
It sits outside ``signoff/``, so CI never runs it. ``make frontend-mismatch`` runs the nominal
deck and 20 mismatch samples at each corner, one ``signoff sim`` at a time, keeps the logs and
CPU times in ``build/frontend_mismatch/CORNER`` and prints the tables below through
``python3 -m piro.frontend_mismatch`` (``--rst`` gives them as they appear here).

The deck
--------

The front end is ``top/frontend.sp`` as the lane has it: the pad, the TIA with its dummy and
DCOC sink, the CTLE and three VGA stages of each half, the three common-mode holds, the DCOC
amplifier and the bias. It sits behind the bench photodiode at 70 uA average (100 fF, 0.8 nH and
0.5 ohm, as in the fits), and its load is the samplers level (``top/samplers.sp``) with all
eight clocks low, so every slicer sits in precharge, with cal low and every trim at code 0. The
DCOC is in its tracking setting, as the lane runs after training. The codes are the deck's
parameters ``ctle_code`` and ``vga_code`` (15 and 0 unless ``--at`` sets them).

The DCOC gate is held by a voltage source, and the current through that source is the
amplifier's output current. Where it crosses zero, the held deck sits exactly at the closed
loop's operating point. We find it this way rather than by a plain operating point, because a
loop that has lost its sign also settles at a rail, which is the very case the run looks for.
A sweep of the held gate over the supply in 31 points finds the crossing and the limit flag's
two edges, 11 points inside the crossing's interval place the balance by linear interpolation,
and 9 points inside each edge's interval place the edges. A negative feedback loop draws more
current from the gate as the gate rises, so the direction of the crossing gives the loop's sign.
Every other figure is taken with the gate held at the balance. The DCOC's high-pass lies below
1 MHz in both settings (finding R8), so the transimpedance at 100 MHz and the bandwidth are
those of the closed loop. The nominal run at ss_cold gives 65.6 dBohm and 3.30 GHz, the afe
bench's figures at the same codes in CI's run of 9573189.

The extracted TIA renames its devices, so the sink's current is taken from the current through
RF: the photocurrent minus ``(v(tia_in) - v(tia_out)) / RF``. RF is measured in the same sample
at the sweep's first point, where the gate at 0 V leaves the sink off and the whole photocurrent
flows through RF. The pad's junction leakage is left out.

The DCOC is in its range where the limit flag is low, ``v(limit)`` below half the supply, which
is the condition that the fit's ``dcoc_range_ua`` and the logic's error flag read. The flag's
edges are found as sink currents. At any photocurrent the loop balances with the TIA output at
the same offset, so the sink carries the same extra current, and the edges are given in
photocurrent by subtracting it. They are then comparable with the fit's ``dcoc_range_ua``, which
the fit finds at the reset codes in the fast setting.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``dc_transimpedance_dbohm``, ``dc_sign``
     - ``out_p - out_n`` per ampere at 1 kHz with the gate held, and its sign (+1 where more
       light gives a positive ``out_p - out_n``, as at midband)
   * - ``ctle_dc_gain_db``, ``ctle_dc_sign``
     - ``ctle_s`` against ``tia_out`` at 1 kHz, the DC gain of the signal half's CTLE with its
       divider (the figure of W3), and its sign (+1 where it inverts, as at midband)
   * - ``dcoc_path_gain``
     - ``out_n - out_p`` per volt on the sink gate at 1 kHz, the loop's path outside the
       amplifier, so the tracking corner scales with it
   * - ``balanced``, ``loop_sign``, ``crossings``
     - whether the amplifier's current crosses zero, the loop's sign there (+1 for negative
       feedback) and the number of crossings in the coarse sweep
   * - ``sink_ua``, ``dcoc_gate_v``
     - the sink's current and gate voltage at the balance
   * - ``tia_out_v``, ``tia_offset_mv``
     - the TIA output's DC level, and that level minus the dummy's
   * - ``out_offset_mv``
     - ``out_p - out_n`` left at the balance (the amplifier's own offset)
   * - ``dcoc_in_range``, ``limit_v``
     - 1 where the flag is low at the balance, and the flag's voltage
   * - ``flag_low_ua``, ``flag_high_ua``
     - sink currents at which the flag rises, low and high end
   * - ``range_low_ua``, ``range_high_ua``
     - the same edges as average photocurrents (-1 where no edge was found)
   * - ``transimpedance_dbohm``, ``bandwidth_ghz``
     - ``out_p - out_n`` per ampere at 100 MHz, and the first frequency above it 3 dB lower,
       as the afe bench defines them

A balance where the sink gate no longer moves the output (``dcoc_path_gain`` under 0.01 V/V,
against 0.1 to 2 V/V elsewhere) is the amplifier's own rail: its output devices leave
saturation, and its current crosses zero for that reason alone. The table counts such a sample
as out of range, and leaves its loop sign and flag edges out.

Results
-------

Every figure below comes from ``make frontend-mismatch`` at revision 6212427, which runs
``signoff sim review/frontend_mismatch.toml frontend_mismatch --corner C --at ctle_code=N --at
vga_code=M -j 1``, once without mismatch and once with ``--samples 20`` (seeds 1 to 20). The
TIA is the extracted layout, and every other block (pad, CTLE, VGA stage, common-mode hold, DCOC
amplifier, bias and slicer) its schematic. The codes are those that the lane trained to in CI's
run of 9573189: CTLE 15 / VGA 0 at ss_cold and tt, and 11 / 2 at ff_hot. The sigma is taken
with n - 1. Revision 6212427 carries the DCOC limit comparator with its replicas at the sink's
length (the document on the DCOC range). The first run of the target, at 7e1849e with the
comparator before it, gave the same figures but for the flag's edges, and 5 of 20 samples at
ss_cold out of range (seeds 8, 12, 14, 15 and 19).

ss_cold, CTLE 15 / VGA 0: 20 of 20 samples, sign lost in 0, range lost in 3 (seeds 8, 12, 14), gate at a rail in 1 (seed 12).

.. list-table:: ss_cold, CTLE 15 / VGA 0
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - DC transimpedance, DCOC held (dBohm)
     - 64.6
     - 57.5
     - 72.2
     - 4.5
   * - CTLE DC gain, signal half (dB)
     - -22.8
     - -30.4
     - -14.5
     - 4.7
   * - sink gate to output at DC (V/V)
     - 0.69
     - 0.00
     - 1.96
     - 0.54
   * - sink current (uA)
     - 69.3
     - 0.0
     - 105.2
     - 31.8
   * - TIA output (V)
     - 0.824
     - 0.237
     - 1.126
     - 0.268
   * - TIA output minus reference (mV)
     - -5.5
     - -590.7
     - 298.5
     - 267.9
   * - flag's low edge, photocurrent (uA)
     - 11.9
     - 9.1
     - 74.4
     - 24.5
   * - flag's high edge, photocurrent (uA)
     - 220.4
     - 185.4
     - 284.9
     - 30.4
   * - transimpedance at 100 MHz (dBohm)
     - 65.6
     - 59.4
     - 72.5
     - 4.3
   * - -3 dB bandwidth (GHz)
     - 3.30
     - 2.35
     - 3.77
     - 0.36

tt, CTLE 15 / VGA 0: 20 of 20 samples, sign lost in 0, range lost in 0.

.. list-table:: tt, CTLE 15 / VGA 0
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - DC transimpedance, DCOC held (dBohm)
     - 63.5
     - 58.8
     - 64.7
     - 1.3
   * - CTLE DC gain, signal half (dB)
     - -20.9
     - -25.6
     - -19.5
     - 1.3
   * - sink gate to output at DC (V/V)
     - 0.51
     - 0.19
     - 0.66
     - 0.12
   * - sink current (uA)
     - 70.4
     - 26.7
     - 103.7
     - 21.1
   * - TIA output (V)
     - 0.853
     - 0.519
     - 1.106
     - 0.160
   * - TIA output minus reference (mV)
     - 3.0
     - -330.1
     - 257.0
     - 160.2
   * - flag's low edge, photocurrent (uA)
     - 9.5
     - 8.0
     - 54.4
     - 14.9
   * - flag's high edge, photocurrent (uA)
     - 227.1
     - 194.9
     - 271.6
     - 21.8
   * - transimpedance at 100 MHz (dBohm)
     - 63.5
     - 59.2
     - 64.6
     - 1.2
   * - -3 dB bandwidth (GHz)
     - 3.72
     - 3.31
     - 4.27
     - 0.21

ff_hot, CTLE 11 / VGA 2: 20 of 20 samples, sign lost in 0, range lost in 0.

.. list-table:: ff_hot, CTLE 11 / VGA 2
   :header-rows: 1

   * - Figure
     - Nominal
     - Least
     - Greatest
     - Sigma
   * - DC transimpedance, DCOC held (dBohm)
     - 69.2
     - 69.0
     - 69.5
     - 0.2
   * - CTLE DC gain, signal half (dB)
     - -14.4
     - -14.6
     - -14.2
     - 0.1
   * - sink gate to output at DC (V/V)
     - 0.84
     - 0.74
     - 0.87
     - 0.03
   * - sink current (uA)
     - 70.7
     - 53.8
     - 82.9
     - 8.2
   * - TIA output (V)
     - 0.869
     - 0.755
     - 0.950
     - 0.054
   * - TIA output minus reference (mV)
     - 4.9
     - -108.0
     - 87.5
     - 54.2
   * - flag's low edge, photocurrent (uA)
     - 7.9
     - 0.4
     - 25.0
     - 7.1
   * - flag's high edge, photocurrent (uA)
     - 217.8
     - 207.4
     - 238.5
     - 10.0
   * - transimpedance at 100 MHz (dBohm)
     - 68.8
     - 68.6
     - 69.2
     - 0.2
   * - -3 dB bandwidth (GHz)
     - 0.65
     - 0.60
     - 0.69
     - 0.02

The whole target took 1,786 CPU s on one core, beside other runs on the machine.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal run
     - 20 samples
   * - ss_cold
     - 24.1 s
     - 743.9 s
   * - tt
     - 14.1 s
     - 633.6 s
   * - ff_hot
     - 11.9 s
     - 358.3 s

What the runs show
------------------

No sample at any corner lost the sign of the chain's DC gain, of the CTLE's DC gain or of the
DCOC loop. The CTLE half's DC gain at code 15 spans -30.4 to -14.5 dB at ss_cold (-22.8 dB
nominal) and -25.6 to -19.5 dB at tt, so its nearest approach to zero is a gain of 0.030
(seed 10 at ss_cold). At ff_hot's code 11 it moves by 0.4 dB only.

The DCOC's range is what mismatch takes away. At ss_cold 3 of 20 samples leave it at 70 uA. In
seeds 8 and 14 the loop balances with the sink below the flag's low edge, and in seed 12 it
would need a negative sink current, so the gate runs down to 10 mV and the TIA output sits
591 mV below its reference. The TIA output's offset from the dummy has a sigma of 268 mV at
ss_cold, 160 mV at tt and 54 mV at ff_hot, which is the chain's offset divided by the CTLE's DC
gain. The sink's current then spans 0 to 105 uA at ss_cold and 27 to 104 uA at tt for 70 uA of
light, and the flag's edges in photocurrent move by the same amount. Of the samples with a
balance (19 at ss_cold, all 20 elsewhere), the low edge lies above 20 uA in 9 at ss_cold, 8 at
tt and 3 at ff_hot, and the high edge below 200 uA in 4 at ss_cold, 1 at tt and none at ff_hot.

The offset also moves the CTLE's operating point, and so its gain. At ss_cold the
transimpedance at 100 MHz spans 59.4 to 72.5 dBohm, and 7 of 20 samples lie below the 63 dBohm
of the transimpedance row, every one with the TIA output 183 mV or more below its reference. The
row is judged at the nominal point, where it is met with 2.6 dB to spare. The bandwidth keeps
the 1.6 GHz of its row in every sample at ss_cold and tt (2.35 GHz at least). The DCOC's path gain, and with it
the tracking corner, moves by a factor of 2.8 above nominal at ss_cold and falls to 0.11 V/V in
the samples that leave the range.

At ff_hot the response at CTLE 11 / VGA 2 falls steadily above 100 MHz (4.1 dB lower at 1 GHz),
so the afe bench's bandwidth reads 0.65 GHz there. The specification holds no bandwidth row at
ff_hot, and the CTLE's zero lies above the TIA pole at every code at that corner (finding R10
in ``signoff/pending``).

The cause and the proposed fixes are in the note on the DCOC's range under mismatch. None is
built, and the blocks are unchanged.

What the runs leave out
-----------------------

The slicers' trims sit at code 0, not at the trained codes, since the slicers load the chain only
through their gates. The runs are at 70 uA average only and in the tracking setting only. The
flag's edges in photocurrent assume that the TIA output's offset stays the same over the
photocurrent, which holds while the TIA stays linear. Twenty samples a corner resolve a rate of about one in twenty, and say nothing of a
four-sigma tail. The CTLE, VGA, common-mode hold
and DCOC amplifier carry their schematics' estimated wire loads.
