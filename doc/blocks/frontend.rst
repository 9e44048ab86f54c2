Front end: pad, TIA, DCOC loop and bias
=======================================

The photodiode's anode drives the bond pad, so photocurrent flows into the TIA input.
A shunt-feedback inverter with an 8.3 kohm poly resistor turns it into a voltage on
``out``, and more light lowers ``out``. A dummy TIA, a copy with no input current,
gives ``ref``, the reference half. Both halves then run through the equaliser (one CTLE
half and three VGA stages each) to the slicers, where the signal half arrives on
``out_n`` and the reference half on ``out_p``. Counting the TIA, the signal inverts five
times on the way, so a one gives a positive ``out_p - out_n``.

The TIA input also carries an NMOS sink that takes the average photocurrent away. Its
gate is driven by the DCOC amplifier, which low-passes both VGA outputs and integrates
their difference on 11.4 pF. The gate rises with ``out_p - out_n``. More sink current
raises the signal half, so ``out_p - out_n`` falls again, which is negative feedback.
Because the loop senses the end of the chain, it also removes the offsets of the CTLE
and the VGA. The loop has a fast setting for bring-up, a tracking setting (at most
22 kHz at any code and 120 uA) and a flag for the ends of the sink's range. The fast
setting's high-pass corner falls as the CTLE code rises and as the average photocurrent
falls. It is a few hundred kHz at the reset codes (CTLE 8, VGA 0) with 70 uA average and
far lower at CTLE code 15 with 20 uA.

Every amplifier inverter of the chain uses the same low-Vt unit (nfet_01v8_lvt at
0.15 um, pfet_01v8_lvt at 0.35 um, Wp/Wn = 2, 2 um n fingers and 4 um p fingers), and
the TIA is no exception, so the TIA output idles at the trip point of the CTLE input.

rx_pad
------

The pad is 124 fF of metal (an estimated wire load), a kit pw2nd diode to ``vss`` and
the drain junction of a 40 um PMOS held off (gate, source and body at ``vdd``) to
``vdd``. A short metal resistor ties ``pad`` to ``core``. The clamp to ``vdd`` is a PMOS
junction rather than the kit's pd2nw diode, because that diode reports a false reverse
current of 15 uA at the operating point (see the note on the pad clamp). The pad
presents 200 fF at tt.

TIA
---

The TIA is sized for noise. The inverter is 52 units (about 3.4 mA at tt), so its gate
presents about the 300 fF of photodiode and pad, which is where the inverter's noise
referred to the input is lowest for the chain's unit. RF is 8.3 kohm of res_high_po
(0.69 um wide, 16.5 um long), as large as the output swing allows: 100 uA peak-to-peak
swings ``out`` by 0.76 V at tt and 0.89 V at ss_hot, about half the supply, and the
slope at the ends of that swing stays within 0.51 dB of the midband value at every
corner. The unit's own gain is
only about 4, so the transimpedance is about 0.88 RF, 77 dBohm, and the input pole with
photodiode, bond wire and pad sits near 310 MHz, where the CTLE zero is placed. The
loss from 100 MHz to 1.25 GHz is 12.1 dB at tt with the CTLE and a VGA stage as load
(``channel_loss``). The CTLE's input divider has since cut each half's load on the TIA
from about 117 fF to 58 fF, and review_r10_ctle_zero at 2e22e9b (extracted TIA) fits the pole
at 277 MHz at tt with 13.3 dB of loss at 1.25 GHz. The note on the TIA sized for noise gives
the sizing and what it did to noise and power. The sink is a 4 um by
1 um nfet_01v8: long for low noise, and at 120 uA it needs about 1.07 V on its gate
with 0.8 V on its drain. The dummy is an exact copy, with its own RF and a copy of the
sink held off, so that both halves see the same supply and temperature.

DCOC amplifier
--------------

``sense_p`` and ``sense_n`` each pass a 30 kohm poly resistor into 18 fF of MIM and the
gate of a low-Vt PMOS pair (40 um by 1 um per side). With the pair's gate, the
low-pass pole is near 15 MHz, and the VGA sees only the resistor. The pair loads are
20-finger NMOS diodes mirrored 1:10 to the output, directly for the sink side and
through a PMOS mirror for the source side, onto 11.4 pF of MIM at ``gate`` (75.4 um
square). The capacitor grew with RF, because the loop gain follows the TIA's DC
transimpedance, so the loop corners stayed where they were. Every mirror
runs in weak inversion, so the mirrors are built from one finger size.

``fast`` only changes the tail current. In tracking the tail is 15 nA (six 8 um PMOS in
series from the 4 uA bias diode), and ``fast`` adds 20 uA through a switch. The
transconductance is then 0.027 uS or 13.5 uS at tt, a ratio of 500. Because the
mirrors are the same in both settings, the amplifier's own offset barely moves when the
sequencer changes the setting (see the note on the setting offset). The loop corner is
the amplifier's unity-gain frequency times the DC gain from sink gate to
``out_p - out_n``. That gain moves by about 30 dB over the CTLE and VGA codes, so the
corner does as well.

The limit comparator holds two small replicas of the sink fed from ``gate``, each
0.42 um by 1 um, so each carries 1/9.5 of the sink current. They keep the sink's own 1 um
length because the kit's threshold moves with length, and a longer replica drifts away from
the sink near the ends of its range. One replica is compared against 1.05 uA and the other
against 26 uA, both mirrored from the 4 uA bias diode, so the flag rises when the sink
current falls below about 10 uA or rises above about 240 uA, whatever the threshold voltage
does. Three inverters and a NAND turn the two comparisons into ``limit``. The high replica
draws 21 uA at 200 uA of sink current, and never more than its 26 uA.

The top reference was chosen from the sink's gate sweep (review/dcoc_sink.sp), which carries
the comparator with 25 uA and 27 uA at the top beside the built one. The top trip is lowest
at ff_hot, and the sink reaches least at ss_hot, where the loop pulls it to 332 uA with
400 uA coming in (document on the DCOC range). With 20 mismatch samples at each of those
corners (``signoff sim review/dcoc_range.toml dcoc_sink --corner C --samples 20`` at
9401015, extracted TIA), the top trip spreads as follows:

.. list-table:: Top trip under mismatch, sink current in uA (20 samples)
   :header-rows: 1

   * - Top reference
     - ff_hot, mean (sigma)
     - ff_hot, lowest
     - ss_hot, mean (sigma)
     - ss_hot, highest
   * - 25 uA
     - 228.3 (7.7)
     - 216.7
     - 271.8 (9.6)
     - 289.4
   * - 26 uA (built)
     - 235.6 (6.0)
     - 223.9
     - 282.3 (7.4)
     - 291.4
   * - 27 uA
     - 245.5 (9.8)
     - 229.9
     - 293.8 (12.2)
     - 323.0

We took the reference that keeps the mean furthest, in sigmas, from both 200 uA at ff_hot
and 332 uA at ss_hot. At 25 uA the ff_hot mean sits 3.7 sigma above 200 uA, and at 27 uA the
ss_hot mean sits 3.1 sigma below 332 uA, with its highest sample 9 uA short of what the sink
can carry, so the flag could stay low while the sink runs out of gate. 26 uA leaves 6.0 and
6.7 sigma. Twenty samples give each sigma only to about 15%, so these margins are rough.
The bottom is set by ss_cold, where its trip spreads from 8.1 to 14.0 uA
(mean 10.5 uA, sigma 1.5 uA), well below 20 uA. The note on the DCOC limit flag's range gives
the comparator's earlier sizes and why they missed.

bias
----

The 20 uA reference flows into a 10 um by 2 um NMOS diode at ``iref``. A 1:5 mirror of
the same finger size pulls 4 uA out of ``ibias``, where the DCOC amplifier's PMOS diode
sits.

Front-end level
---------------

``top/frontend.sp`` contains rx_pad, tia, dcoc_amp, bias and, for each half, one
``ctle`` and three ``vga_stage``. A ``cmfb`` sits across each VGA stage pair, with the
reference half on its ``in_p``. The same CTLE code drives both halves and the same VGA
code drives all six VGA stages. ``vcm`` is the ``ctrl`` node of the last ``cmfb``, the
filtered midpoint of ``out_p`` and ``out_n``, which the slicers use during
calibration. The DCOC amplifier senses ``out_p`` (``sense_p``) and ``out_n``
(``sense_n``). Nodes worth probing in a lane bench are:

.. list-table::
   :header-rows: 1

   * - Node
     - Meaning
   * - ``xfe.tia_in``
     - TIA input, after the pad
   * - ``xfe.tia_out``, ``xfe.tia_ref``
     - TIA and dummy outputs
   * - ``xfe.ctle_s``, ``xfe.ctle_r``
     - CTLE outputs, signal and reference half
   * - ``xfe.vga_s1``, ``xfe.vga_s2``, ``xfe.vga_r1``, ``xfe.vga_r2``
     - first and second VGA stage outputs
   * - ``xfe.dcoc_gate``
     - DCOC sink gate, the integrating capacitor's node
   * - ``xfe.cm1``, ``xfe.cm2``
     - sensed common mode of the first two VGA stage pairs

Here ``xfe`` stands for the instance name of ``frontend`` in the bench.

Codes
-----

We recommend CTLE code 12 and VGA code 0 as the reset codes, with ``fast`` high from
reset until training ends. At those codes the front end has 72.4 dBohm and 2.56 GHz at
tt, 74.7 dBohm and 2.31 GHz at ss_cold and 75.7 dBohm and 1.76 GHz at ss_hot
(``frontend_codes``). Code 12 is the lowest CTLE code that keeps 1.6 GHz at both slow
corners with VGA code 0, because the TIA's input pole near 310 MHz needs a large boost.
The registers still reset to CTLE code 8, where the front end has 76.7 dBohm but only
1.41 GHz at tt and 1.16 GHz at ss_hot. Lower CTLE codes have more gain and less
bandwidth. Higher VGA codes add gain but cut bandwidth (with VGA code 7, ss_cold needs
CTLE code 14 or more and ss_hot reaches no more than 1.35 GHz), and they raise the DCOC
corner.

Ports
-----

.. list-table:: rx_pad
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - pad
     - input
     - bond pad, photodiode anode through the bond wire
   * - core
     - output
     - to the TIA input
   * - vdd, vss
     - supply
     - 1.8 V and ground

.. list-table:: tia
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - input
     - photocurrent, flowing in
   * - out
     - output
     - signal half, falls with light
   * - ref
     - output
     - dummy output, reference half
   * - dcoc_gate
     - input
     - gate of the DCOC sink at ``in``
   * - vdd, vss
     - supply
     - 1.8 V and ground

.. list-table:: dcoc_amp
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - sense_p
     - input
     - reference half at the slicers (``out_p``)
   * - sense_n
     - input
     - signal half at the slicers (``out_n``)
   * - gate
     - output
     - sink gate, rises with ``sense_p - sense_n``
   * - fast
     - input
     - 1 selects the fast setting, full-swing logic
   * - limit
     - output
     - high when the sink current is below about 10 uA or above about 240 uA
   * - ibias
     - input
     - 4 uA drawn out of this pin by the bias block
   * - vdd, vss
     - supply
     - 1.8 V and ground

.. list-table:: bias
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - iref
     - input
     - 20 uA reference current, flowing in
   * - ibias
     - output
     - 4 uA sink for the DCOC amplifier
   * - vdd, vss
     - supply
     - 1.8 V and ground

.. list-table:: frontend
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - pad
     - input
     - bond pad
   * - out_p, out_n
     - output
     - reference and signal half, to the slicers' ``in_p`` and ``in_n``
   * - ctle3 ... ctle0, ctle_b3 ... ctle_b0
     - input
     - CTLE code and its complement
   * - vga2 ... vga0, vga_b2 ... vga_b0
     - input
     - VGA code and its complement
   * - fast
     - input
     - DCOC setting, 1 for fast
   * - limit
     - output
     - DCOC at either end of its range
   * - vcm
     - output
     - sensed output common mode, for slicer calibration
   * - iref
     - input
     - 20 uA reference current
   * - vdd, vss
     - supply
     - 1.8 V and ground

Results
-------

Every figure below comes from the schematic. The title of each table names the bench,
and each column comes from ``signoff sim signoff/piro.toml BENCH --corner CORNER`` run
from the project root at that corner, for example
``signoff sim signoff/piro.toml tia_ac --corner ss_cold`` for the ss_cold column of
tia_ac. The corners are tt (1.80 V, 27 C), ss_cold (1.71 V, -40 C) and, for noise,
ss_hot (1.71 V, 105 C). The photodiode is the corner's
c_pd with the bond wire l_bond and 1 ohm, and the average photocurrent is iph_avg
(70 uA) unless a table says otherwise. Benches at the front-end level load each side
with 100 fF of MIM for the eight slicer inputs, and their figures follow the equaliser
netlists in the tree when they were run.

.. list-table:: rx_pad_cap
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Pad capacitance at 1 GHz (pad_cap_ff)
     - 200 fF
     - 208 fF

.. list-table:: tia_ac (DCOC loop closed around the TIA alone, 30 fF MIM per output for the CTLE input)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Transimpedance at 100 MHz (zt_db)
     - 77.3 dBohm
     - 78.3 dBohm
   * - Roll-off from 100 MHz to 1.25 GHz (tia_rolloff_1g25_db)
     - 11.8 dB
     - 11.0 dB
   * - Single-pole fit of that roll-off (pole_fit_mhz)
     - 333 MHz
     - 365 MHz
   * - -3 dB frequency (f3db_hz)
     - 360 MHz
     - 426 MHz
   * - Input capacitance, output held at its DC level (input_cap_ff)
     - 309 fF
     - 291 fF
   * - ``out`` at DC (out_dc)
     - 0.849 V
     - 0.824 V
   * - ``ref`` at DC (ref_dc)
     - 0.850 V
     - 0.826 V
   * - Sink gate at 70 uA (gate_dc)
     - 0.965 V
     - 0.976 V
   * - ``out`` at iph_avg -/+ iph_pp/2, sink held (out_at_low_v, out_at_high_v)
     - 1.226 V, 0.469 V
     - 1.245 V, 0.400 V
   * - Output swing at 100 uA pp (swing_v)
     - 0.757 V
     - 0.845 V
   * - Slope at the ends of the swing against midband (slope_low_db, slope_high_db)
     - -0.22 dB, -0.06 dB
     - -0.10 dB, -0.03 dB
   * - TIA and dummy power (tia_power_mw)
     - 12.2 mW
     - 4.95 mW

At ss_hot the same bench gives a swing of 0.889 V with the low-end slope 0.51 dB down,
the largest of the five corners, and at ff_cold and ff_hot 0.627 V and 0.659 V.

.. list-table:: tia_noise (output noise of out - ref to 2.5 GHz over the transimpedance at 100 MHz)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
   * - Input-referred noise (input_noise_ua)
     - 0.12 uA
     - 0.12 uA
     - 0.13 uA

.. list-table:: dcoc_amp (gate held at 0.95 V, inputs at 0.47 vdd)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Transconductance, tracking (gm_track)
     - 0.027 uS
     - 0.036 uS
   * - Transconductance, fast (gm_fast)
     - 13.5 uS
     - 13.3 uS
   * - Unity-gain frequency on 11.4 pF, tracking (funity_track_khz)
     - 0.38 kHz
     - 0.50 kHz
   * - Unity-gain frequency on 11.4 pF, fast (funity_fast_khz)
     - 189 kHz
     - 186 kHz
   * - DC gain, tracking and fast (gain_track, gain_fast)
     - 165, 245
     - 151, 240
   * - Input offset, tracking and fast (offset_track_mv, offset_fast_mv)
     - -0.7 mV, 1.3 mV
     - 1.0 mV, 2.1 mV
   * - Gate voltage where ``limit`` rises, low and high end (limit_low_v, limit_high_v)
     - 0.72 V, 1.38 V
     - 0.77 V, 1.33 V
   * - Power, tracking and fast (amp_power_uw, amp_power_fast_uw)
     - 22 uW, 60 uW
     - 18 uW, 48 uW

The last two rows come from the bench at 9401015, the comparator of this description. With
the comparator of e610bf6 (replicas 4 um long, 0.25 uA and 4 uA) the same bench gave trips at
0.76 V and 1.18 V (tt) and 0.82 V and 1.19 V (ss_cold), and 11 uW and 50 uW (tt) and 10 uW
and 40 uW (ss_cold). The power rose by 8 to 10 uW because, with the gate at 0.95 V, the
short replica carries about a ninth of the sink current and the low reference is four times
larger. Every other figure of the bench came out the same to the digits it prints, except
the phase at 10 MHz in the fast setting (-45.05 to -45.10 degrees at tt, -42.52 to -42.74 at
ss_cold), which the larger top reference moves through its gate capacitance on ``ibias``,
and the tracking gain at ss_cold (150.53 to 150.54).

With mismatch, ``signoff sim signoff/piro.toml dcoc_amp --corner tt --samples 20``
(schematic) gives an input offset with a sigma of 2.4 mV in tracking (-4.0 mV to
+5.6 mV over the 20 samples) and 2.3 mV in fast. The small mirror outputs dominate, and
they can't grow without pulling the mirror pole below the tracking corner, because at a
fixed tracking transconductance that pole falls in proportion to their area.

.. list-table:: bias_currents (DCOC amplifier as the load)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Current into ``ibias`` (ibias_ua)
     - 3.98 uA
     - 3.82 uA
   * - Power with the reference (bias_power_uw)
     - 43 uW
     - 41 uW

.. list-table:: frontend_ac (CTLE code 8, VGA code 0, fast setting)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Transimpedance at 100 MHz (zt_db)
     - 76.7 dBohm
     - 79.7 dBohm
   * - Peak of the response (zt_peak_db)
     - 77.5 dBohm
     - 82.8 dBohm
   * - -3 dB bandwidth (f3db_hz)
     - 1.41 GHz
     - 1.51 GHz
   * - DCOC high-pass corner (fhp_hz)
     - 0.42 MHz
     - 0.54 MHz
   * - ``out_p - out_n`` at DC (out_diff_mv)
     - 1.4 mV
     - 2.2 mV
   * - ``vcm`` (vcm_dc)
     - 0.851 V
     - 0.830 V
   * - ``limit`` with no light and with 200 uA (limit_dark, limit_200ua)
     - high, high
     - high, high
   * - Front-end power, equaliser included (frontend_power_mw)
     - 43.6 mW
     - 17.7 mW

Code 8 boosts too little for the TIA pole near 310 MHz, so the bandwidth at these codes
is under 1.6 GHz (see Codes above).


.. list-table:: frontend_noise (VGA code 0)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
   * - Input-referred noise, CTLE code 8 (input_noise_ua)
     - 0.29 uA
     - 0.29 uA
     - 0.31 uA
   * - Input-referred noise, CTLE code 12 (input_noise_ctle12_ua)
     - 0.41 uA
     - 0.44 uA
     - 0.45 uA

The R3 and R8 tables below were run before the CTLE's divider, which lowers the chain's gain.
On the divider of d5aa473 R3's step at tt is 39.1 mV and the tracking corner at CTLE 0 / VGA 7
5.5 kHz (document on the crossed corners, tt column, extracted TIA).

.. list-table:: review_r3_polarity (CTLE code 8, VGA code 0, fast setting, +10 uA at 1 us)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Change of ``out_p - out_n`` 50 ns after the step (step_mv)
     - +59.3 mV
     - +70.1 mV
   * - Its sign (step_sign)
     - +1
     - +1
   * - Residual 6 us to 7 us after the step (residual_mv)
     - 0.12 mV
     - 0.10 mV
   * - Time to stay within 1 mV (settling_us)
     - 1.52 us
     - 1.25 us

.. list-table:: review_r8_dcoc_corner (120 uA average, DCOC high-pass corner from photocurrent to out_p - out_n)
   :header-rows: 1

   * - Setting, CTLE code, VGA code
     - tt
     - ss_cold
   * - tracking, 0, 0
     - 1.9 kHz
     - 3.7 kHz
   * - tracking, 0, 7 (highest gain)
     - 11.5 kHz
     - 22.0 kHz
   * - tracking, 15, 0 (lowest gain)
     - 0.38 kHz
     - 0.58 kHz
   * - tracking, 15, 7
     - 2.6 kHz
     - 4.4 kHz
   * - fast, 0, 0
     - 0.91 MHz
     - 1.23 MHz
   * - fast, 0, 7
     - 4.89 MHz
     - 6.46 MHz
   * - fast, 15, 0
     - 0.19 MHz
     - 0.20 MHz
   * - fast, 15, 7
     - 1.25 MHz
     - 1.50 MHz

The same bench at ff_cold, ff_hot and ss_hot gives a highest tracking corner of
14.4 kHz, 5.2 kHz and 7.1 kHz, all at CTLE code 0 and VGA code 7. The corners moved by
under 3% when the TIA was sized for noise, because the integrating capacitor grew
with RF.

Open items
----------

- The registers reset to CTLE code 8, which gives 1.41 GHz at tt and 1.16 GHz at
  ss_hot with the TIA sized for noise. Code 12 is the lowest that keeps 1.6 GHz at both
  slow corners with VGA code 0.
- The CTLE zero is within 20% of the TIA pole at codes 1 to 15 at tt, at codes 0 and 1
  at ss_cold and at no code at ff_hot, where it sits 1.41 to 1.96 times above the pole
  (review_r10_ctle_zero at 2e22e9b). The response peaks by 5.5 dB at ss_cold at the
  trained CTLE 15 / VGA 0 (afe bench).
- The TIA and dummy draw 12.2 mW at tt, about twice the 6 mW of the power budget.
- At the reset codes the fast DCOC corner is under the 1 MHz of the plan. At the highest-gain
  codes it reached 6 MHz in the R8 runs made before the CTLE's divider, which is why the fast
  tail was not raised further (the sense low-pass sits near 15 MHz).
- The DCOC amplifier's own offset (up to 2 mV systematic and a 2.4 mV sigma from
  mismatch) reaches the slicers unchanged, because slicer calibration ties the latch
  inputs to ``vcm``. Only the edge slicers' background trim can absorb it.
- The TIA is not yet drawn, and the pad's metal capacitance is an estimate.
