Logic
=====

The logic recovers the clock, trims the slicers, brings the lane up and hands out the
recovered word. It is synthesisable SystemVerilog for sky130_fd_sc_hd in ``rtl/``, one module
a file, with ``piro_logic`` at the top. Almost all of it runs on the recovered clock ``clk``
(156.25 MHz, the deserializer's ``word_clk``). Only the APB register block runs on ``pclk``
(50 MHz). Two crossings connect the domains, one carrying every control field from the
registers to ``clk`` and one carrying status and counters back.

What acts once a word (the loop filter, the offset calibration's search and background trim,
and the pattern checker) runs on ``clk`` with an enable, and each of its registers loads in
only one of the word's two cycles. The flow times the paths between those registers over two
cycles (see Timing). The half-word stages, the walkers and the sequencer load every cycle.

Every flip-flop has an asynchronous reset. ``rst_n`` is synchronised separately in each
domain, so it asserts at once and releases on the second edge of each clock. Nothing is a
latch, and every always block has exactly one clock.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 18 62

   * - Module
     - Function
   * - ``piro_logic``
     - Top: resets, crossings, the analog code registers and the trim lines
   * - ``deser``
     - Registers 16 data and 16 edge bits every ``clk`` cycle and pairs them into the 32-bit
       word at 78.125 MHz, with ``word_clk`` as a register toggle
   * - ``cdr_vote``
     - Bang-bang phase detector on the 32 data/edge pairs of a word: counts of each eight
       pairs, and the word's majority vote
   * - ``cdr_filter``
     - Second-order loop filter once a word, edge and data code targets, lock detector
   * - ``pi_decode``
     - Walks a code one step a cycle and registers the selects and weights of
       piro/picode.py with their complements (one instance each for the edge and the data
       interpolators)
   * - ``pi_step``
     - Direction of a walker's next step towards a target, the shorter way round, with the
       code's neighbours and the far direction in registers
   * - ``offset_cal``
     - Foreground binary search of all eight trims, background re-trim of the edge slicers
   * - ``probe_offset``
     - Codes of the two slice DACs: the slice level, moved by the probe offset while a training
       probe runs and held at 0 while ``cal`` is high
   * - ``sequencer``
     - Bring-up states, time-outs, error flags, retrain count and bring-up time
   * - ``prbs``
     - PRBS7 and PRBS31 checker with its generator, saturating error and bit counters
   * - ``regs``
     - APB register block
   * - ``bundle_sync``
     - Request and acknowledge crossing of a bundle of bits
   * - ``reset_sync``, ``bit_sync``
     - Reset synchroniser and two-flop level synchroniser
   * - ``popcount``
     - Number of ones in a vector, as a balanced adder tree

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 10 60

   * - Port
     - Dir
     - Width
     - Function
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low
   * - ``clk``
     - in
     - 1
     - recovered clock, 156.25 MHz, from the deserializer's divider
   * - ``data``, ``edge_bits``
     - in
     - 16 each
     - deserializer bits, index 0 the earliest; ``edge_bits[4m+k]`` is edge slicer k's sample
       just ahead of ``data[4m+k]``
   * - ``limit``
     - in
     - 1
     - DCOC limit comparator, asynchronous
   * - ``pclk``, ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - in
     -
     - APB
   * - ``prdata``, ``pready``
     - out
     - 32, 1
     - APB read data, and ready (always high)
   * - ``rx_word``
     - out
     - 32
     - recovered word, bit 0 the earliest, changes as ``word_clk`` falls
   * - ``word_clk``, ``word_valid``
     - out
     - 1 each
     - ``clk`` divided by 2 from a register, and high once the first whole word is out
   * - ``lock``, ``trained``
     - out
     - 1 each
     - CDR lock detector, and training finished with success
   * - ``err_flags``
     - out
     - 5
     - sticky error flags (see below)
   * - ``ana_rst``
     - out
     - 1
     - reset of the analog divider, high during reset and soft reset
   * - ``fast``, ``cal``
     - out
     - 1 each
     - DCOC fast setting, slicer calibration
   * - ``ctle``, ``ctle_b``
     - out
     - 4 each
     - CTLE code and complement
   * - ``vga``, ``vga_b``
     - out
     - 3 each
     - VGA code and complement
   * - ``dsel_even``, ``dsel_odd`` and their ``_b``
     - out
     - 4 each
     - data interpolators' one-hot selects and complements
   * - ``dweight``, ``dweight_b``
     - out
     - 16 each
     - data interpolators' thermometer weight and complement
   * - ``esel_even``, ``esel_odd``, ``eweight`` and their ``_b``
     - out
     - 4, 4, 16
     - the same for the edge interpolators
   * - ``trim_lvl``
     - out
     - 8 x 5
     - per slicer ``t[4:0] ^ {5{t[5]}}``, packed ``[7:0][4:0]``, the calibrated trim
   * - ``trim_sign``, ``trim_sign_b``
     - out
     - 8 each
     - per slicer ``t[5]`` and its complement
   * - ``slice_lvl``
     - out
     - 2 x 5
     - ladder lines ``c[4:0]`` of each slice DAC's code c, packed ``[1:0][4:0]``, index 0 for DAC A
       (d0 and d2) and 1 for DAC B (d1 and d3)
   * - ``slice_sign_b``
     - out
     - 2
     - each slice DAC's sign line, ``~c[5]``
   * - ``edge_code_o``, ``data_code_o``
     - out
     - 7 each
     - interpolator codes after the walk

Slicer index order is d0 to d3, then e0 to e3, everywhere.

Registers
---------

All registers are 32 bits wide at word-aligned byte addresses. A read returns 0 from an
unmapped address. Writes to read-only registers are ignored. Fields marked W1 act when a one
is written and read back as zero.

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 68

   * - Addr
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
     - [0] train_done (W1), [1] train_fail (W1), [2] retrain (W1), [3] force_track (DCOC held
       in its tracking setting), [4] prbs31 (checker polynomial, 0 = PRBS7), [5] soft_reset (W1)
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
       [14] probe (cleared by soft_reset), [15] freeze
   * - 0x18
     - PHASE
     - RO
     - [6:0] edge code, [13:7] data code, [31:16] integral (signed, 2^-12 steps a word)
   * - 0x1C
     - CHECK_CTRL
     - RW
     - [0] clear (W1, clears the error and bit counters), [1] run
   * - 0x20
     - ERRORS
     - RO
     - saturating error count
   * - 0x24
     - BITS
     - RO
     - saturating count of bits checked since clear
   * - 0x28
     - TIMEOUT_SCALE
     - RW
     - [15:0] time-out unit in ``clk`` cycles (reset 156, about 1 us)
   * - 0x2C
     - TIMEOUT_A
     - RW
     - [7:0] bias wait (reset 2), [15:8] DCOC settle (reset 20), [23:16] offset calibration
       (reset 40), [31:24] CDR lock (reset 40)
   * - 0x30
     - TIMEOUT_B
     - RW
     - [7:0] checker sync (reset 10), [31:8] training (reset 350)
   * - 0x34
     - CAL_CTRL
     - RW
     - [0] background trim enable (reset 1), [7:4] background gain, log2 of the net votes a
       trim step (reset 8)
   * - 0x38
     - PROBE_OFFSET
     - RW
     - [4:0] probe offset in slice steps (reset 4), added to slice DAC A's code and taken from
       DAC B's while a probe runs in TRAIN
   * - 0x3C
     - SLICE
     - RW
     - [5:0] slice level s in two's complement, -32 to 31 (reset 0), the code of both slice DACs
       outside probes and calibration
   * - 0x40 to 0x5C
     - TRIM0 to TRIM7
     - RW
     - [5:0] trim code of slicer 0 to 7 in sign-magnitude; a read returns the calibrated code in
       use, and a write replaces it until calibration moves it again
   * - 0x60
     - RETRAINS
     - RO
     - [15:0] retrains since reset, saturating
   * - 0x64
     - TIMERS
     - RO
     - [23:0] ``clk`` cycles from the release of reset to the first time trained was set, 0
       until then, saturating at 2^24 - 1 (107 ms)

Gains outside the useful range are clamped: kp_log2 above 6 acts as 6 (64 steps), and
ki_log2 above 12 acts as 12 (one LSB of the integral).

Crossings
~~~~~~~~~

Each crossing holds its bundle stable in the source domain, toggles a request, and lets the
destination load the whole bundle once the request has passed two flip-flops. The
acknowledge comes back the same way, and the source then captures its input again, so both
bundles are resent continuously. A round trip takes about three cycles of each clock, roughly
80 ns. A written field therefore reaches the ``clk`` domain within about 110 ns, and a status
read shows the state of at most about 150 ns ago. Software should let 0.25 us pass between a
write and a read that depends on it. The W1 fields stay pending in ``regs`` until the crossing
has taken them, and they act for exactly one ``clk`` cycle when the bundle is loaded. Two
registers read one after the other can come from different snapshots.

Until the first control bundle has arrived, the ``clk`` domain uses the registers' reset
values, and the sequencer waits in RESET.

Resets
~~~~~~

``soft_reset`` holds an internal core reset for 16 ``pclk`` cycles. The core reset clears the
whole ``clk`` domain and the ``pclk`` side of both crossings, and it drives ``ana_rst``, which
is released two ``pclk`` edges after the core reset so the divider restarts only after the
crossings have. The register values themselves are kept, and they are resent as soon as the
crossing runs again. While ``ana_rst`` is high the divider holds ``clk`` low, so the ``clk``
domain's reset releases on the second edge after the divider starts.

16:32 stage
-----------

``deser`` registers the 16 data and 16 edge bits on every rising edge of ``clk`` as a half
word. The lane's first ``word_clk`` edge after a release carries no word, so the first half
registered after reset is dropped and pairing starts with the next one. Two halves make a
word, the earlier one in bits 15 to 0 of ``rx_word``. ``word_clk`` is a register that rises
with the first half and falls with the second, when ``rx_word`` is loaded, so a receiver
samples ``rx_word`` on the rising edge of ``word_clk``.

CDR
---

The phase detector looks at each data pair ``(a, b)`` of the word, where ``a`` is the
previous data bit (the previous word's bit 31 for bit 0) and ``b`` the current one, with the
edge sample ``e`` between them. A pair with a transition votes -1 (sample earlier) when
``e == b`` and +1 (sample later) when ``e == a``. The sign of the sum over the word is the
word's vote, and a tie votes 0.

The loop filter keeps the phase as 7 integer bits of interpolator steps and 12 fraction bits.
Once a word it adds the vote times Kp = 2^kp_log2 steps, and the integral, which itself
moves by the vote times 2^-ki_log2 steps a word. The edge code target is the integer part of
the phase, and the data code target is that plus data_offset, modulo 128. With the reset
gains (Kp = 1 step, Ki = 2^-6 steps a word a vote) the integral follows a frequency offset
of 100 ppm, 0.1 steps a word, after a few tens of words.

The early and late votes of each eight pairs are counted as the half word arrives, and the
counts of both halves are registered together at the end of the high half's cycle. The
filter takes the word's majority from them two cycles later, in the vote's strobe cycle, as a
two-cycle path.

Only the proportional path acts in the word it is voted: the integer phase moves by Kp steps
and the integral by its step. The integral is added to the fraction, and the integral's
integer part with the fraction's carry reaches the integer phase one word later, so the
widest sum of the word is 12 bits and the integer phase sees only 7-bit sums. Every register
of the filter, gains and controls included, loads once a word. The gains and the probe,
freeze and enable bits are therefore taken a word after they arrive.

The walker moves at most two steps a word. At Kp = 4 and above the phase could therefore run
ahead of the code, and the loop would wind its integral up until it slips cycles with
balanced votes. To avoid that, a vote that would push the phase further ahead of a code
already two or more steps behind it is skipped, integral included. At Kp of 1 and 2 this
never happens in lock.

Loop latency
~~~~~~~~~~~~

Counted in ``clk`` edges from the edge that registers the word's first half:

.. list-table::
   :header-rows: 1
   :widths: 10 70

   * - Edge
     - What is registered
   * - 1
     - the low half (``deser``)
   * - 2
     - the high half, and the low half's counts
   * - 3
     - the word's counts, at the end of the high half's cycle
   * - 4
     - nothing of this word: the majority and the filter's sums have two cycles
   * - 5
     - the filter's new phase
   * - 6
     - the edge code's first step, and the data target

The edge code therefore changes six ``clk`` cycles (three word periods) after the word's first
half is in, two cycles later than before the sums were split. With the deserializer's delay it
changes 2.4 words after the last bit of the voting word was sampled. We count the loop latency
as 3 words, so the peak-to-peak edge code in lock must be no larger than (2 x 3 + 1) x Kp = 7 Kp
steps, 87.5 ps at Kp = 1. When Kp is above 1 the walk adds Kp - 1 cycles before the last step
of a vote lands.

The data code walks one cycle behind the edge code, because the data target (phase plus
data_offset) is registered from the updated phase.

In the closed-loop smoke test (a simple bit-level lane with 100 ppm, see Checks below) the
bench takes a new code one cycle later than the lane would, so its loop latency is half a
word longer and its limit is 8 steps, or 9 with one step for the drift of the bit boundaries
during the measurement. Over 20 us at Kp = 1 the edge code swung 7.6 steps peak to peak
without noise and 9.7 steps with 1.5 steps rms of jitter and 3 mV of noise, where the votes
also random-walk (that case is reported, not judged). The logic bench's dither case (T4)
measured 5 steps against its limit of 7 (``make logic-bench`` at 80335ba and at bd4b543, on the model).

With the longer loop the lane still trains and holds on the model. The model bench at tt
(``signoff sim signoff/piro.toml model --corner tt --out build/signoff/logic_model_tt``, the
logic of 80335ba) trained in 254.6 us against 249.6 us before, and its soak counted 0 errors
in 1.015e7 bits with 0 retrains, in 27.7 CPU minutes.

Probe and freeze
~~~~~~~~~~~~~~~~

While ``probe`` is set, the votes are ignored and the phase moves each word by the running
mean of the integral alone, so the corrupted data samples of a margin scan can't drag the edge
phase. The mean is taken over about 256 words (an exponential average, over 16 words until
lock), because the integral itself swings by a few LSBs with the loop's limit cycle, and over
a 1 us probe that swing alone would move the edge code by several steps. For the same reason
the probe starts from the running mean of the phase over about 8 words, the middle of the
limit cycle, not from wherever the swing happened to be. ``freeze`` holds the phase and the
integral.

After a probe the integral and its running mean are held for 32 words (0.41 us), so that only
the proportional path relocks the phase the probe left behind (see the note on the CDR running
away over a training's probes). Training starts its next probe about 25 words after the last
one, inside that hold, so over one code's probes the integral and its mean stay where they were
when the code's first probe began (see the note on the hold freezing the integral).

The 8-word mean of the phase lags a turning phase by about 7 words, 0.7 steps at +100 ppm, and
keeps part of the limit cycle, so a probe runs about a step from the locked line and scatters by
about a step from one probe to the next (see the note on a probe's phase scatter).

Lock detector
~~~~~~~~~~~~~

The detector takes each vote a word after the filter and sums the votes over windows of
256 words (3.3 us). At the end of a window, lock
is set when the sum is within ±32 and at least 128 of the words voted, and it is cleared when
the sum is beyond ±96 or fewer than 128 words voted. A loop still pulling in, or an integral
that hasn't caught the frequency offset yet, votes mostly one way, so it can't look locked.
The window pauses during a probe or freeze and lock keeps its value. Lock is low whenever the
CDR is not enabled.

Interpolator walk
-----------------

Every change of a code, from the loop filter or from a data_offset write, is walked one step
per ``clk`` cycle along the shorter way round the 128-step circle (a tie at 64 steps goes
up). The selects and weights are registered from the next code with exactly the decode of
piro/picode.py, so a step changes at most one unit of the weight. ``sel_even`` changes only
between codes 16s+15 and 16s+16 with s even, where the weight reaches all ones, and
``sel_odd`` only where the weight reaches zero. ``pi_decode`` carries immediate assertions of
this rule (outside synthesis): the code moves by at most one step, ``sel_even`` changes only
next to an all-ones weight and ``sel_odd`` only next to a zero weight.

The direction of each step comes from ``pi_step`` (target minus code, modulo 128), and
``pi_decode`` only applies it. A full 7-bit subtraction between the filter's phase and the
walker's code, ahead of the walker's 80 registers, does not fit a cycle at the slow corner,
so ``pi_step`` keeps the code's neighbours at -2, -1, +1 and +2 in registers beside the code.
A target within two steps is found by equality with one of them in the same cycle. A farther
target takes the direction registered from the full distance in the cycle before, which has
the same sign unless the target has just moved, so a jump of three steps or more starts one
cycle late. In lock at Kp = 1 the target moves by one or two steps, and the walk is as fast
as before. We keep the decodes of the code's two neighbours in registers
beside the outputs, so a step just moves one of three words into the output registers, and
the decode of the code two steps away is worked out from the code alone. That keeps the
decode off the path from the vote.

Offset calibration
------------------

A trim code t is kept as a level u from 0 to 63, whose threshold value is u - 31.5 steps.
The ladder lines ``trim_lvl`` are then simply u[4:0] and ``trim_sign`` is the inverse of u[5].
The sign bit is stored inverted, so every bit of a level resets to zero and ``trim_sign``
comes straight from a reset flip-flop, which switches about 0.3 ns sooner than a set one at
the slow corner (see the flow's document).

Foreground
~~~~~~~~~~

With ``cal`` high each slicer's inputs are tied together, so a slicer outputs one when its
threshold is below zero. All eight levels are searched in parallel, one bit a step from the
top: the trial level has the step's bit set, and the bit stays when the slicer gave more than
128 ones out of 256 samples (64 ``clk`` cycles of 4 samples each). The search itself runs once
a word. Each step waits 8 words for the trim to settle (32 before the first), counts for 32
words and decides in one more, so the search takes 270 words, 3.5 us. The ones are counted
every cycle, outside the word-rate registers, and the bits kept so far are the level without
its trial bit, so no separate result is stored.
The result is the highest level whose threshold is below zero, so the residual lies within
one trim step below zero. A slicer whose level ends at 0 or 63 raises err_flags[0].

Background
~~~~~~~~~~

Once the checker is syncing and the CDR is locked, the edge slicers are re-trimmed from live
data. Consider an edge slicer whose threshold is too high. At a rising transition the input
is still below its threshold at the edge instant, so it reads 0, which equals the old bit:
an early vote. At a falling transition it also reads 0, which now equals the new bit: a late
vote. A threshold that is too low does the opposite. A timing error, by contrast, makes both
kinds of transition vote the same way. So for each edge slicer we count +1 for a late vote on
a rising transition and -1 for a late vote on a falling one. A positive count means the
threshold is too low, and when the count reaches +2^gain the level goes up one step (the trim
step is positive, so a larger code raises the threshold). At -2^gain it goes down one step.
The count restarts after every step. The votes of both halves of a word are registered
together and the count moves once a word. Background trimming runs in states CHECK_SYNC to TRACK
while lock is high, CAL_CTRL[0] is set and neither probe nor freeze is set. A level that would
leave 0 to 63 stays put and raises err_flags[0]. The data slicers are trimmed in the
foreground only.

Slice level and probe offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DCOC nulls the mean of in_p - in_n, but where one side of the eye limits and the other
carries a long tail the eye's centre lies off that mean (45 mV below it at ss_cold on the
transistors). Every data slicer therefore has a second input pair, the slice pair, driven by a
6-bit slice DAC, and the slice level moves the four data thresholds together. DAC A drives d0
and d2 and DAC B drives d1 and d3. A DAC code c in two's complement is put on its lines as
``slice_lvl = c[4:0]`` and ``slice_sign_b = ~c[5]``, and the ladder then gives c + 0.5 steps, in
the same way as the trim ladder gives its codes. The edge slicers' slice pairs sit at the DAC's
zero-shift point and never follow a code.

``probe_offset`` forms both codes from SLICE and PROBE_OFFSET. Outside a probe both DACs take the
slice level s. While a probe runs, A takes s + p and B takes s - p, each clamped to -32 to 31,
where p is PROBE_OFFSET[4:0]. With the slice DAC's step at tt of 5.6 mV and p = 4, a one must
lie above s + 22.4 mV at d0 and d2 and a zero below s - 22.4 mV at d1 and d3, so a probe passes
only where the eye is open by about 45 mV about the slice level. While ``cal`` is high both codes
are held at 0, so calibration trims each slicer with its slice DAC at the same code every time
and a slice level s then moves the threshold exactly s steps from the calibrated zero. The trims
are calibration's alone, and their lines carry the calibrated levels in every cycle.

The offset is applied while ``probe`` is set and the sequencer is in TRAIN (``train_request``
high), so the codes return to the slice level in the cycle after the probe ends, whichever way it
ends: the probe bit cleared, train_done or train_fail, the training time-out, or a reset. A soft
reset also clears the probe bit, because the CDR would otherwise come back with its votes ignored
and never lock. Outside TRAIN a probe runs without the offset, so margins measured in TRACK are
the width at the slice level. Both codes are registered after the adder and reset to 0, so they
follow the registers one ``clk`` cycle late.

Sequencer
---------

.. list-table::
   :header-rows: 1
   :widths: 5 16 38 20 21

   * - State
     - Name
     - Action, and the way out
     - Time allowed (reset)
     - On time-out
   * - 0
     - RESET
     - waits for the first control bundle
     - none
     -
   * - 1
     - BIAS
     - waits for the bias
     - TIMEOUT_A[7:0] (2 us)
     - goes on
   * - 2
     - DCOC_SETTLE
     - ``fast`` high, waits for the DCOC loop to settle
     - TIMEOUT_A[15:8] (20 us)
     - goes on, flag 4 if ``limit`` is high
   * - 3
     - OFFSET_CAL
     - ``cal`` high, foreground search, leaves when it is done
     - TIMEOUT_A[23:16] (40 us)
     - flag 0, goes on
   * - 4
     - CDR_ACQUIRE
     - CDR enabled, leaves on lock
     - TIMEOUT_A[31:24] (40 us)
     - flag 1, FAILED
   * - 5
     - CHECK_SYNC
     - checker running, leaves when it is synced
     - TIMEOUT_B[7:0] (10 us)
     - flag 2, FAILED
   * - 6
     - TRAIN
     - train_request high, waits for train_done or train_fail
     - TIMEOUT_B[31:8] (350 us)
     - flag 3, goes on untrained
   * - 7
     - DCOC_TRACK
     - ``fast`` low, short settling
     - TIMEOUT_A[7:0] (2 us)
     - goes on, flag 4 if ``limit`` is high
   * - 8
     - TRACK
     - trained high if training passed; retrain goes back to TRAIN
     - none
     -
   * - 9
     - FAILED
     - stays until reset or soft reset
     - none
     -

Time-outs count units of TIMEOUT_SCALE ``clk`` cycles. The time allowed is loaded in the first
cycle of a state and counted down past zero in two halves with a registered borrow, so a state
can last up to three cycles longer than its time-out. The DCOC settle time must cover the
loop's settling at the codes the registers hold in DCOC_SETTLE. The loop's fast corner falls as
the CTLE code rises and as the average photocurrent falls, from a few hundred kHz at the reset
codes (CTLE 8, VGA 0) with 70 uA to far lower at CTLE code 15 with 20 uA, where the 20 us
default covers only a few time constants. DCOC_SETTLE should not be shortened without a run of
the front end at the codes and photocurrent in use. DCOC_TRACK waits only the bias time, because
the integrating capacitor keeps its charge when the loop switches to its tracking setting.
``fast`` is high in states 2 to 6 unless force_track is set, so a retrain also trains with
the fast setting.

train_fail, or the training time-out, sets err_flags[3], and the sequencer goes on through
DCOC_TRACK to TRACK with trained low. A retrain from TRACK clears trained, counts one in
RETRAINS and returns to TRAIN. Besides the time-outs, err_flags[0] is set whenever
calibration saturates a trim, and err_flags[4] whenever ``limit`` is high in states 3 to 6 or
in TRACK.

.. list-table:: error flags
   :header-rows: 1
   :widths: 8 72

   * - Bit
     - Meaning
   * - 0
     - offset calibration out of range or timed out
   * - 1
     - CDR lock time-out
   * - 2
     - checker sync failed
   * - 3
     - training failed or timed out
   * - 4
     - DCOC at its limit

The flags are sticky until cleared through FLAGS_CLEAR.

PRBS checker
------------

The checker takes PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1) as piro/prbs.py defines
them, with bit 0 of the register the newest bit. Out of sync it predicts every word from the
31 bits received before it, which it keeps in its generator. After four
clean words in a row it is synced and compares each word with the free-running generator, so
a line error counts once, not three times. Two words in a row with more than eight errors
drop the sync. The generator starts from all ones. All zeros is the lock-up state of both
generators, and it is also what the data slicers give when their threshold lies above the whole
signal, so a word predicted from an all-zero generator counts as 32 errors and never towards the
sync. Without this a vertical scan read a slice level above the eye as clean (see the note on the
all-zero lock-up). The checker runs while CHECK_CTRL[1] is set
and in state CHECK_SYNC, and it counts errors and bits, both saturating at 2^32 - 1, whenever
it runs, in sync or not. All of its registers load once a word, and a word's errors are
added two words after it arrives.

Checks
------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Target
     - What it does
   * - ``make rtl``
     - ``verilator --lint-only -Wall`` on ``rtl/`` (one waiver, for the status crossing's
       unused strobes), then Yosys with ``read_slang``, ``synth``, ``dfflibmap`` and ``abc``
       on sky130_fd_sc_hd at tt, writing ``build/rtl/piro_logic.v``. It fails on a Yosys
       warning, a latch, a multiply driven net, a loop or an unmapped cell, and prints the
       cell count and area.
   * - ``make reset-test``
     - Icarus run of ``verif/reset_test.sv``: four fixed-seed patterns of data and edge bits,
       ``limit`` at 0 and 1, APB idle or reading every register, both clocks running. It
       prints ``unknown_outputs = N``, the number of output bits that were X or Z during
       reset or in the 400 ``clk`` cycles after release.
   * - ``make rtl-check``
     - ``verif/pi_decode_check.sv`` compares the decode of every code with piro/picode.py and
       checks the walk rule and the shorter way over 2,000 random targets, a jump of three steps
       or more taking one cycle more.
       ``verif/prbs_check.sv`` feeds the checker 400 words of PRBS7 and of PRBS31 from the
       all-ones seed, with and without one flipped bit, and checks sync, one error counted
       once, and the bit count after a clear.
       ``verif/logic_smoke.sv`` closes the loops around ``piro_logic`` with a simple
       bit-level lane (PRBS7 at 100 ppm, linear 8-step transitions of ±60 mV, random slicer
       offsets, 2 mV trim steps) and checks bring-up to TRACK, the trims, error-free data,
       the probe, the background trim after a 6 mV step on one edge slicer, retrain,
       training failure, flags, trim writes and soft reset. It runs once with noise and once
       without. The target prints ``failures = N``.
   * - ``make rtl-equiv``
     - Runs the smoke test with the logic of revision ``RTL_REFERENCE`` (default HEAD) beside
       the present logic on the same inputs, with noise and without, and counts the edges of
       either clock at which any output differs. It prints ``equiv_mismatches = N`` and fails
       unless N is 0.
   * - ``make rtl-timing``
     - Pre-placement timing estimate at ss_100C_1v60 and ff_n40C_1v95 (see Timing). It prints
       the worst slack of each clock, the total negative slack and the failing endpoints, and
       fails when a tool fails or prints no figures. A negative slack does not fail it.
   * - ``make rtl-modules``
     - Yosys with the hierarchy kept, at tt, printing the flip-flops and cells of every
       module instance (see Timing).

Results at revision 80335ba (the synthesis line at bd4b543):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - Result
   * - synthesis
     - 9,248 cells (2,034 flip-flops), 96,800 um2 at tt, no latch
   * - lint
     - clean
   * - reset test
     - ``unknown_outputs = 0``
   * - decode and walk check
     - 0 failures
   * - checker check
     - 0 failures
   * - smoke test, with noise
     - 0 failures; foreground residuals within one trim step below zero; a probe of 14 steps
       for 1 us moved the mean edge code by 1.0 steps; the background trim took back 4 mV of
       a 6 mV step on e1 in 30 us
   * - smoke test, without noise
     - 0 failures; edge code 7.6 steps peak to peak against the bench's limit of 9

Timing
------

The logic has to meet 6.4 ns on ``clk`` at the slow library corner (ss_100C_1v60) with a 5%
late derate, and hold at the fast one (ff_n40C_1v95). The routed figures are in the flow's
document. This section covers how the logic is built for that clock and the pre-placement
estimate.

Word-rate paths
~~~~~~~~~~~~~~~

Every sum that acts once a word sits in a register group that loads in only one of the
word's two ``clk`` cycles, so a path from one register of a group to another has two periods,
12.8 ns. ``flow/word_rate.sdc`` declares these as two-cycle paths, with hold checked at the
launch edge, and names the registers of each group. A name that matches no register stops
the flow, so a register renamed by synthesis can't drop out of its group unseen. Registers
that load every cycle (the half-word counts, the walkers, the filter's backlog and data target,
the ones of the trim search, and the pulses waiting for the next word) stay out of the groups,
so every path that enters a group from them keeps its single-cycle check.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Group
     - Loads
     - Registers
   * - high
     - at the end of the high half's cycle
     - the word's vote counts, every register of the loop filter and its lock detector, and
       the offset calibration's word counts, search state, scores and levels
   * - low
     - at the end of the cycle after it (``word_strobe``)
     - the pattern checker's generator, mismatch, count, sync state and counters

The paths between the groups and the rest are kept short:

- The phase detector registers the early and late counts of each eight pairs as the half
  arrives, and the filter takes the majority of the word's 32 pairs over two cycles.
- The filter's integer phase sees only 7-bit sums (Kp and the integral's integer part with
  the fraction's carry of the word before), and the fraction's sum is 12 bits.
- The edge walker steps towards a target within two steps by equality with its code's
  registered neighbours, and towards a farther one with the direction registered the cycle
  before (see Interpolator walk).
- The offset calibration counts its ones and net votes a half at a time, and a register
  write or a start waits in a pending bit for the next word.
- The sequencer's time-out is counted down in two halves with a registered borrow, and its
  prescaler counts down, so neither compares wide values.

Estimate
~~~~~~~~

``make rtl-timing`` synthesises the logic as the stock OpenROAD flow does: Yosys with the
flow's Kogge-Stone carry map and its ABC speed script, against the tt library. OpenROAD then
runs repair_design and repair_timing on the netlist without placement, with ideal clocks and
the two-cycle paths of ``flow/word_rate.sdc``, and reports setup at ss_100C_1v60 with a 5%
late derate and hold at ff_n40C_1v95 with a 5% early derate. The failing registers, grouped
by name, go to ``build/rtl/timing/setup_groups.txt``. The estimate leaves the library's
full-adder cells out unless ``RTL_ADDER_CELLS=1`` is given, as the flow now does (see the
flow's document).

.. list-table:: ``clk`` at ss_100C_1v60, setup, and at ff_n40C_1v95, hold
   :header-rows: 1
   :widths: 30 16 16 18 14

   * - Logic
     - Setup slack (ns)
     - Failing endpoints
     - Total negative (ns)
     - Hold slack (ns)
   * - 66afd5f
     - -5.04
     - 535
     - -1,277
     - +0.19
   * - 2a13f9c
     - -3.35
     - 559
     - -940
     - +0.19
   * - 80335ba, word-rate groups
     - +0.03
     - 0
     - 0
     - +0.19
   * - bd4b543, sign bit inverted
     - -0.14
     - 1
     - -0.14
     - +0.19

``pclk`` met with more than 15.9 ns of setup slack in every run. The ABC speed script maps
every path against the slowest one it sees and recovers area on the rest, so an adder off
the critical path becomes a ripple chain. ABC does not know the two-cycle paths, so they must
not be much longer than a cycle either. Each step of the split above moved the worst path to
another block (the sequencer's time-out at -2.90 ns, the phase detector's counts at -1.50 ns,
the edge walker at -0.52 ns) until none was left (see the note on the slow corner's setup).
At bd4b543 the only change, the stored sign bit, moved ABC's mapping of the edge walker's
registered far direction (a 7-bit subtraction) to -0.14 ns.

State
~~~~~

The flip-flops and cells of each module come from ``make rtl-modules``, a synthesis that
keeps the hierarchy, at e610711 (before) and at 80335ba (after). A module used more than once
is summed over its instances. The flat synthesis of ``make rtl`` gives 2,196 flip-flops and
9,531 cells before and 2,034 flip-flops and 9,295 cells after.

.. list-table::
   :header-rows: 1
   :widths: 20 10 16 14 16 14

   * - Module
     - Instances
     - Flip-flops before
     - Cells before
     - Flip-flops after
     - Cells after
   * - ``cdr_filter``
     - 1
     - 281
     - 1,659
     - 144
     - 1,259
   * - ``cdr_vote``
     - 1
     - 13
     - 173
     - 50
     - 300
   * - ``pi_step``
     - 7, then 2
     - 0
     - 154
     - 54
     - 426
   * - ``offset_cal``
     - 1
     - 248
     - 2,035
     - 262
     - 2,220
   * - ``prbs``
     - 1
     - 169
     - 912
     - 140
     - 777
   * - ``sequencer``
     - 1
     - 156
     - 705
     - 104
     - 561
   * - ``bundle_sync``
     - 2
     - 802
     - 1,608
     - 754
     - 1,512
   * - ``popcount``
     - 3, then 5
     - 0
     - 162
     - 0
     - 148
   * - ``regs``
     - 1
     - 209
     - 701
     - 209
     - 698
   * - ``pi_decode``
     - 2
     - 206
     - 852
     - 206
     - 852
   * - ``deser``
     - 1
     - 87
     - 141
     - 87
     - 141
   * - ``piro_logic``, ``bit_sync``, ``reset_sync``
     - 1, 5, 3
     - 36
     - 126
     - 36
     - 126
   * - total
     -
     - 2,207
     - 9,228
     - 2,046
     - 9,020

The filter lost its registered outcomes (five 19-bit phases, two integrals and two steps of
the running mean) and the six walker steps that went with them. The checker keeps the received
history in its generator, the sequencer keeps no copy of the bring-up time, and its retrain
and bring-up counts are 16 and 24 bits wide, which the status crossing no longer carries in
full. The trim search stores no result beside the level. What was added is the cost of the
split: the word's vote counts, the walkers' neighbours and far directions, and the
calibration's half and word counts.
