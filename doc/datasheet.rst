libpiro datasheet
=================

libpiro is one 2.5 Gb/s NRZ receiver lane for the electrical side of an optical module, on
SKY130 at 1.8 V. A photodiode's current comes in at a bond pad, and a 32-bit word at
78.125 MHz goes out with its clock. The front end is built from CMOS inverters: a shunt-feedback
TIA with a matched dummy and a DC-offset-cancellation (DCOC) loop, a CTLE with 16 boost codes
and a three-stage VGA with 8 gain codes. Four data and four edge StrongARM slicers, each with a
6-bit offset trim, sample at quarter rate on clocks from four phase interpolators driven by eight
625 MHz phases. TSPC retimers and demultiplexers hand 16 data and 16 edge bits at 156.25 MHz to
the logic, which recovers the clock with a bang-bang CDR, trims the slicers, brings the lane up
and checks a PRBS. Training of the CTLE and VGA codes runs as C code against the register port.

Every figure below says where it comes from: the transistor lane with the extracted TIA and the
other blocks' schematics, a block bench on the schematic, or the real-number model. Each names
the command that made it and the revision it was run at. The lane runs at the codes that the
real logic and the C training code find on the model fitted at the same corner.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 36 20 44

   * - Condition
     - Value
     - Note
   * - Supply ``vdd``
     - 1.71 V to 1.89 V
     - one supply for the analog lane and the logic
   * - Junction temperature
     - -40 °C to 105 °C
     -
   * - Bit rate
     - 2.5 Gb/s NRZ
     - 3.2 Gb/s shown error-free at tt only (stretch row)
   * - Photocurrent
     - 100 uA peak to peak around 70 uA
     - 50 uA peak to peak shown error-free at tt (stretch row)
   * - Average photocurrent
     - 20 uA to 200 uA
     - covered by the DCOC sink and its limit flag at every corner: the flag's trips fit at 7.93 to
       11.21 uA and 236.3 to 287.9 uA (``make dcoc-range`` at 9401015, model fitted on the extracted
       TIA), and over 20 mismatch samples they stay at or below 14.0 uA (ss_cold) and between
       223.9 uA (ff_hot) and 291.4 uA (ss_hot) (``signoff sim review/dcoc_range.toml dcoc_sink
       --samples 20`` at 9401015, schematic). At 20 uA the swing is at most 40 uA peak to peak.
   * - Photodiode
     - 100 fF, 0.8 A/W
     - through a 0.8 nH bond wire onto the pad (200 fF of ESD capacitance)
   * - Sampling clocks ``ck0`` to ``ck7``
     - 625 MHz, eight phases 45° apart
     - rail to rail, 50 ps edges, 50 ohm source
   * - Reference current ``iref``
     - 20 uA into the pin
     - sets the bias of the front end
   * - Register clock ``pclk``
     - 50 MHz
     - APB
   * - Corners signed off
     - tt (1.80 V, 27 °C), ss_hot (1.71 V, 105 °C), ss_cold (1.71 V, -40 °C), ff_cold (1.89 V, -40 °C), ff_hot (1.89 V, 105 °C)
     - slow corners with high resistors and capacitors, fast corners with low ones

Pins
----

The analog lane (``top/lane.sp``) and the logic (``rtl/piro_logic.sv``) are delivered as two
views that the integrator connects bit for bit: the logic's code, select, weight and trim lines
drive the lane's pins of the same name, and the lane's ``data``, ``edge``, ``word_clk`` and
``limit`` drive the logic.

.. list-table:: Pins of the lane and the logic seen by the integrator
   :header-rows: 1
   :widths: 22 8 10 60

   * - Pin
     - Dir
     - Width
     - Function
   * - ``pad``
     - in
     - 1
     - photodiode anode through the bond wire; photocurrent flows into the pin
   * - ``vdd``, ``vss``
     - supply
     - 1 each
     - 1.8 V supply and ground
   * - ``iref``
     - in
     - 1
     - 20 uA reference current
   * - ``ck0`` to ``ck7``
     - in
     - 8
     - 625 MHz sampling phases, ``ck0`` at 0°, each next one 45° later
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset of the logic, active low
   * - ``pclk``, ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - in
     -
     - APB register port
   * - ``prdata[31:0]``, ``pready``
     - out
     - 32, 1
     - APB read data, and ready (always high)
   * - ``rx_word[31:0]``
     - out
     - 32
     - recovered word, bit 0 the earliest, valid at the rising edge of ``word_clk``
   * - ``word_clk``, ``word_valid``
     - out
     - 1 each
     - 78.125 MHz word clock, and high once the first whole word is out
   * - ``lock``, ``trained``
     - out
     - 1 each
     - CDR lock detector, and training finished with success
   * - ``err_flags[4:0]``
     - out
     - 5
     - sticky flags: offset calibration out of range, CDR lock time-out, checker sync failed,
       training failed or timed out, DCOC at its limit

The logic's full port list, with the lane control lines, is in the logic document.

Registers
---------

All registers are 32 bits wide at word-aligned byte addresses. A read of an unmapped address
returns 0, and writes to read-only registers are ignored. W1 fields act when a one is written.
A written field reaches the recovered clock domain within about 110 ns, so software lets
0.25 us pass between a write and a read that depends on it.

.. list-table::
   :header-rows: 1
   :widths: 12 16 8 64

   * - Address
     - Name
     - Access
     - Fields
   * - 0x00
     - ID
     - RO
     - 0x5049524F
   * - 0x04
     - CONTROL
     - RW
     - [0] train_done (W1), [1] train_fail (W1), [2] retrain (W1), [3] force_track,
       [4] prbs31, [5] soft_reset (W1)
   * - 0x08
     - STATUS
     - RO
     - [3:0] sequencer state, [4] lock, [5] trained, [6] train_request, [11:7] err_flags,
       [12] cal_busy, [13] checker_synced, [14] fast
   * - 0x0C
     - FLAGS_CLEAR
     - W1C
     - [4:0] clear the matching err_flags
   * - 0x10
     - CODES
     - RW
     - [3:0] ctle (reset 8), [6:4] vga (reset 0)
   * - 0x14
     - CDR
     - RW
     - [2:0] kp_log2 (reset 0), [6:3] ki_log2 (reset 6), [13:7] data_offset (reset 16),
       [14] probe, [15] freeze
   * - 0x18
     - PHASE
     - RO
     - [6:0] edge code, [13:7] data code, [31:16] integral
   * - 0x1C
     - CHECK_CTRL
     - RW
     - [0] clear (W1), [1] run
   * - 0x20, 0x24
     - ERRORS, BITS
     - RO
     - saturating error count and count of bits checked since clear
   * - 0x28
     - TIMEOUT_SCALE
     - RW
     - [15:0] time-out unit in ``clk`` cycles (reset 156, about 1 us)
   * - 0x2C
     - TIMEOUT_A
     - RW
     - [7:0] bias wait, [15:8] DCOC settle, [23:16] offset calibration, [31:24] CDR lock
   * - 0x30
     - TIMEOUT_B
     - RW
     - [7:0] checker sync, [31:8] training
   * - 0x34
     - CAL_CTRL
     - RW
     - [0] background trim enable, [7:4] background gain
   * - 0x38
     - PROBE_OFFSET
     - RW
     - [4:0] slice steps added to slice DAC A (d0, d2) and taken from DAC B (d1, d3) while a
       training probe runs (reset 4; training writes 4, about 22 mV, to score a code and 8, about
       45 mV, to find the VGA floor)
   * - 0x3C
     - SLICE
     - RW
     - [5:0] slice level, two's complement, -32 to +31: the code of both slice DACs outside probes
       (reset 0, held at 0 while cal is high)
   * - 0x40 to 0x5C
     - TRIM0 to TRIM7
     - RW
     - [5:0] trim code of slicers d0 to d3 and e0 to e3, sign and magnitude
   * - 0x60
     - RETRAINS
     - RO
     - retrains since reset
   * - 0x64
     - TIMERS
     - RO
     - ``clk`` cycles from the release of reset to the first time trained was set

The reset values, the crossings and the sequencer's states are given in the logic document.

Bring-up
--------

After reset the sequencer waits for the bias, settles the DCOC loop in its fast setting,
calibrates the eight slicers with their inputs shorted, acquires the CDR, synchronises the
checker on the data and asks for training. The C training code first scans the CTLE codes at
the VGA code it finds (every second code, then the two neighbours of the best). For each code the
logic moves the two slice DACs apart by the probe offset, two data slicers' thresholds up and two
down by about 22 mV, and training moves the data phase away from the edge phase in both
directions, by bisection, until the checker sees errors. A code's score is half its error-free
span. Scores within one step of the best are taken as equal, and the best three of them (the
larger CTLE code first among equal scores) get a vertical scan: at the code's operating phase the
slice level is bisected up to +31 and down to -32 for the last clean level each way. The code
with the larger vertical opening wins, and a scan that reached an end of the range ranks last,
since it has not found the eye's centre. The slice level is set to the winner's vertical centre,
which puts the four data slicers' threshold in the middle of the eye rather than at the mean of
the waveform that the DCOC nulls. The VGA code is then the floor, the smallest code at which the
eye stays open with the slice DACs 8 steps (about 45 mV) either side of the slice level, found by
bisection over the eight codes. One more vertical scan at the floor's code re-centres the slice
level, the winning pair is measured once more, and the middle of its span becomes the operating
data offset. The sequencer then switches the DCOC loop to its tracking setting and the background
trim of the edge slicers takes over. Each step has a time-out that sets an error flag.

Performance
-----------

The lane figures come from one PRBS7 period, 127 bits compared at each corner, from
``signoff sim signoff/piro.toml lane --corner C --at iph_pp=100e-6 --at bit_rate=2.5e9`` at
revision 7e03a28, in the run of ``.ci/run`` on a clean clone of it, with the extracted TIA and
the other blocks' schematics. 127 bits show that the lane carries data; they prove no low error
rate. The model's eye is the same bits at the same codes on the model without noise. The
openings of each data slicer are taken at its own instants against its threshold at its
trained trim and slice level (on transistors the slicer's characterised threshold, on the model
the model's own), and against zero; the table gives the worst slicer. Training sets the slice
level to the eye's vertical centre, so the opening against the threshold is 89.7% to 99.3% of the
eye height at every corner, against the 80% of the threshold budget (55.2% at ss_cold before the
slice level). The trained codes, the data and edge sampling codes among them, belong to the lane
bench's clock-to-data alignment, in which the first bit starts 125 ps before ck0's first 50%
source edge at 2.5 Gb/s (lane document, Stimulus). With the clocks started at 0 ns instead, the
same codes fail, with bit errors at the slow corners and ff_hot. On a chip the CDR finds the
codes for the alignment it meets.

Off the locked corners, at ss with 1.89 V and ff with 1.71 V, each at -40 °C and 105 °C, the
lane carried the period with 0 errors and eyes of 93.5 mV to 187.6 mV (``make review-r9-eye`` at
db7fb46, extracted TIA). The model's eye was within 2.7% of the transistors' at three of these
points and 21.0% high at ff, 105 °C, 1.71 V (the review checks, R9).

.. list-table:: Transistor lane at the trained codes
   :header-rows: 1
   :widths: 22 12 13 13 13 13 14

   * - Figure (limit)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
   * - Trained CTLE / VGA code, slice level
     - 11 / 0, -1
     - 13 / 0, -3
     - 13 / 0, -7
     - 11 / 1, 0
     - 6 / 1, 0
     - model, logic and C training
   * - Bit errors of 127 (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - lane
   * - Eye height at the slicer inputs (80 mV at the slow corners)
     - 277.0 mV
     - 297.6 mV
     - 296.5 mV
     - 150.9 mV
     - 118.1 mV
     - lane
   * - Eye width (0.5 UI at the slow corners)
     - 0.98 UI
     - 0.91 UI
     - 0.81 UI
     - 0.94 UI
     - 0.65 UI
     - lane
   * - Energy per bit, clock buffers and interpolators included (45 pJ at tt)
     - 21.8 pJ
     - 15.2 pJ
     - 11.0 pJ
     - 32.9 pJ
     - 35.3 pJ
     - lane
   * - Model eye height, error against the lane (20%)
     - 283.7 mV, 2.4%
     - 304.6 mV, 2.3%
     - 274.5 mV, 7.4%
     - 156.6 mV, 3.8%
     - 140.3 mV, 18.8%
     - model against lane
   * - Sampling instant minus the eye centre, lane / model
     - -21.4 / -22.6 ps
     - -31.8 / -31.9 ps
     - +7.7 / +5.5 ps
     - +6.1 / +3.2 ps
     - -19.9 / -22.7 ps
     - lane and model
   * - Worst data slicer's opening against its own threshold, share of the eye height
     - 263.8 mV, 95.2%
     - 293.6 mV, 98.6%
     - 294.4 mV, 99.3%
     - 141.9 mV, 94.0%
     - 105.9 mV, 89.7%
     - lane
   * - Its lowest one / highest zero / threshold at its trim and slice level
     - +140.3 / -139.5 / -7.63 mV
     - +132.5 / -168.9 / -14.28 mV
     - +97.5 / -209.0 / -49.77 mV
     - +74.3 / -76.6 / -5.69 mV
     - +47.8 / -70.2 / -5.12 mV
     - lane
   * - The same opening against zero
     - 274.9 mV, 99.3%
     - 265.0 mV, 89.0%
     - 194.9 mV, 65.7%
     - 148.6 mV, 98.5%
     - 95.7 mV, 81.1%
     - lane
   * - Model, opening against its own threshold
     - 98.4%
     - 96.7%
     - 90.7%
     - 92.1%
     - 92.3%
     - model

.. list-table:: Stretch points at tt, same bench with one setting changed, in the run of ``.ci/run`` on a clean clone of 7e03a28
   :header-rows: 1
   :widths: 30 20 20 30

   * - Point
     - Bit errors
     - Eye height
     - Model eye (error)
   * - 50 uA peak to peak (error-free), CTLE 9 / VGA 0
     - 0 of 127
     - 154.3 mV
     - 2.3% off; opening against the threshold 94.6%
   * - 3.2 Gb/s (error-free), CTLE 13 / VGA 0
     - 0 of 127
     - 209.3 mV
     - 2.7% off; opening against the threshold 98.3%

.. list-table:: Front end at the trained codes, DCOC loop closed, eight slicers as load
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (limit)
     - Value
     - Corner
     - Source
   * - Midband transimpedance through the VGA (63 dBohm)
     - 70.6 dBohm, 69.8 dBohm
     - ss_hot (CTLE 13 / VGA 0), ss_cold (CTLE 13 / VGA 0)
     - the afe bench in the run of ``.ci/run`` on a clean clone of 7e03a28, extracted TIA
   * - -3 dB bandwidth through the VGA (1.6 GHz)
     - 2.08 GHz, 2.66 GHz
     - ss_hot, ss_cold
     - same runs
   * - Input-referred noise to 2.5 GHz at 105 °C (1.5 uA rms)
     - 0.763 uA (ss, CTLE 13 / VGA 0), 0.772 uA (tt, 13 / 0), 0.384 uA (ff, 6 / 1)
     - each corner's process and supply at 105 °C
     - the noise bench in the same run, extracted TIA
   * - TIA channel loss at 1.25 GHz against 100 MHz (-13 dB to -11 dB)
     - -12.80 dB
     - tt
     - ``signoff run signoff/tia.toml`` in the same run, extracted TIA
   * - Slicer residual offset after trim, worst of 30 mismatch samples (10 mV)
     - 4.9 mV (tt), 4.4 mV (ss_hot), 6.9 mV (ss_cold), 7.6 mV (ff_cold), 6.4 mV (ff_hot)
     - every corner
     - the slicer bench in the same run, schematic, with the slice pair, the 2 um trim pair and
       the benches' common mode from block ``cmfb``

At 105 °C the ss_hot and ss_cold corners become the same point, and so do ff_cold and ff_hot,
so the noise row has three distinct values.

Estimates from the model
------------------------

Training and the soak run on the real-number model, fitted at each corner from ngspice runs of
the blocks, with the real logic and the C training code. The soak sends PRBS31 at +100 ppm while
temperature sweeps -40 °C to 105 °C and the supply 1.71 V to 1.89 V. Its rates are estimates
with 2.65 ps rms clock jitter, 1 mV rms slicer noise and 1.12 mV to 2.52 mV rms front-end noise
at the slicer inputs. About 1e7 bits say nothing about error rates below about 1e-7. Each column
comes from the model bench in the whole sign-off run (``signoff run signoff/piro.toml``) of
``.ci/run`` on a clean clone of revision 7e03a28.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure (limit)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Reset to locked and trained (400 us)
     - 276.6 us
     - 277.6 us
     - 279.6 us
     - 245.6 us
     - 259.6 us
   * - Soak errors (0) over bits (1e7)
     - 0 / 10,150,176
     - 0 / 10,150,144
     - 0 / 10,150,144
     - 0 / 10,150,144
     - 0 / 10,150,144
   * - Retrains during the soak (0)
     - 0
     - 0
     - 0
     - 0
     - 0

Budget
------

The budget (``python3 -m budget``, described in the budget document) sums the noise and jitter
terms from the bench figures, which ``make budget-figures`` writes from the whole sign-off run
of ``.ci/run`` on a clean clone of revision 9af7761, before the slice level and the vertical rule
changed the trained codes; they have not been written again from a later run. At 1e-12 (Q = 7.03) it leaves 131 mV of
eye height and 0.064 UI of eye width beyond the specification's 0.5 UI at ss_hot, and 125 mV
and 0.042 UI at ss_cold. The CDR's jitter transfer at Kp = 1 and Ki = 2^-6, with a loop latency
of three words, has a bandwidth of 7.7 MHz and peaks by 8.3 dB near 4.6 MHz, and the jitter tolerance that
the budget's linear model derives from the width margin dips to 0.107 UI peak to peak (ss_hot)
and 0.114 UI (ss_cold) near 4.8 MHz. No row of the specification judges the jitter transfer,
and the tolerance has not been measured on the model.

Logic
-----

The logic bench closes the CDR, calibration and training loops around the model and reports
0 failed checks of 23 cases at seed 1, and the reset test in Icarus finds no unknown output
(the logic bench in the run of ``.ci/run`` on a clean clone of 7e03a28). Synthesis to
sky130_fd_sc_hd gives 9,470 cells (``make rtl`` at 0ee9715, the same logic). The stock OpenROAD
flow, with its repair after global routing and antenna repair after detailed routing, routes it
with no violation and no antenna net and times it at the slow and fast library corners with a 5%
derate (the flow bench in the same CI run, OpenRCX wires): setup slack is +0.003 ns (slow) and
+2.01 ns (fast), and hold slack +0.23 ns (slow) and +0.10 ns (fast), so the logic runs at
156.25 MHz at both library corners, with almost no setup margin left at the slow one. Its deserializer inputs are
constrained from 3.047 ns to 3.138 ns after the clock edge, measured in ngspice at the four
extreme corners with the clock path.

Plots
-----

.. figure:: plots/channel_loss.png

   Photodiode, bond wire, pad and TIA input pole at tt, extracted TIA.

.. figure:: plots/eye_ss_hot.png

   Eye at the slicer inputs at ss_hot, trained codes, 127 bits, from the lane run of CI's run of
   9573189, extracted TIA.

.. figure:: plots/eye_ss_cold.png

   Eye at the slicer inputs at ss_cold, trained codes, 127 bits, from the lane run of CI's run of
   9573189, extracted TIA.

.. figure:: plots/margin_scan.png

   Vertical eye opening against sampling phase at the slow corners, from the lane runs of CI's
   run of 9573189. The trained data instant sits 26.6 ps (0.07 UI) ahead of the eye's centre at
   ss_hot and 10.4 ps (0.03 UI) at ss_cold.

.. figure:: plots/jitter_transfer.png

   The CDR's jitter transfer and the jitter tolerance it implies at the slow corners, from the
   budget's model of the loop.

.. figure:: plots/training_tt.png

   Training at tt, ss_hot and ss_cold on the committed fitted sets, with the probe offset, the
   vertical scans of the tied codes and the slice level, from the model.

.. figure:: plots/tia_layout.png

   The TIA with its dummy and DCOC sink, drawn in Magic from the kit's generators.

Rows not met
------------

Every row of the specification is met. A misfit of the model's fits past its bound no longer
stops a bench: the fit goes on, and the bench's ``fit_misfit_excess_pct`` fails a goal (see the
document on the model's fits). The planted fault of the common-mode hold now makes training
raise the VGA to code 7, and it fails the transimpedance row at ss_cold (60.3 dBohm against 63
on a patched copy of the tree before CI's run of 7e03a28). The goals of the design review that
are not met yet are listed in the project's open items, among them the front end under mismatch
at ss_cold, the CTLE zero on the TIA pole at the trained codes, the slice step's tracking over
the corners, the eye's spread over the corners and the model's eye at ff, 105 °C, 1.71 V.
