Front end: pad, TIA, DCOC loop and bias
=======================================

The photodiode's anode drives the bond pad, so photocurrent flows into the TIA input.
A shunt-feedback inverter with a 6 kohm poly resistor turns it into a voltage on
``out``, and more light lowers ``out``. A dummy TIA, a copy with no input current,
gives ``ref``, the reference half. Both halves then run through the equaliser (one CTLE
half and three VGA stages each) to the slicers, where the signal half arrives on
``out_n`` and the reference half on ``out_p``. Counting the TIA, the signal inverts five
times on the way, so a one gives a positive ``out_p - out_n``.

The TIA input also carries an NMOS sink that takes the average photocurrent away. Its
gate is driven by the DCOC amplifier, which low-passes both VGA outputs and integrates
their difference on 8 pF. The gate rises with ``out_p - out_n``. More sink current
raises the signal half, so ``out_p - out_n`` falls again, which is negative feedback.
Because the loop senses the end of the chain, it also removes the offsets of the CTLE
and the VGA. The loop has two settings, fast (about 0.5 MHz at the default codes) for
bring-up and tracking (at most 22 kHz at any code and 120 uA), and a flag for the ends
of the sink's range.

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

The TIA inverter is 24 units (about 1.6 mA at tt), with RF = 6 kohm of res_high_po
(0.69 um wide, 10.8 um long). The unit's own gain is only about 3.8, so the
transimpedance is about 0.8 RF, 74 dBohm, and the input pole with photodiode, bond wire
and pad sits near 700 MHz. That is well above the 320 MHz of the plan, and the CTLE
zero follows it instead (see the note on the TIA input pole). The sink is a 4 um by
1 um nfet_01v8: long for low noise, and at 120 uA it needs about 1.07 V on its gate
with 0.8 V on its drain. The dummy is an exact copy, with its own RF and a copy of the
sink held off, so that both halves see the same supply and temperature.

DCOC amplifier
--------------

``sense_p`` and ``sense_n`` each pass a 30 kohm poly resistor into 18 fF of MIM and the
gate of a low-Vt PMOS pair (40 um by 1 um per side). With the pair's gate, the
low-pass pole is near 15 MHz, and the VGA sees only the resistor. The pair loads are
20-finger NMOS diodes mirrored 1:10 to the output, directly for the sink side and
through a PMOS mirror for the source side, onto the 8 pF MIM at ``gate``. Every mirror
runs in weak inversion, so the mirrors are built from one finger size.

``fast`` only changes the tail current. In tracking the tail is 15 nA (six 8 um PMOS in
series from the 4 uA bias diode), and ``fast`` adds 20 uA through a switch. The
transconductance is then 0.027 uS or 13.5 uS at tt, a ratio of 500. Because the
mirrors are the same in both settings, the amplifier's own offset barely moves when the
sequencer changes the setting (see the note on the setting offset). The loop corner is
the amplifier's unity-gain frequency times the DC gain from sink gate to
``out_p - out_n``. That gain moves by about 30 dB over the CTLE and VGA codes, so the
corner does as well.

The limit comparator uses two small replicas of the sink (0.42 um by 4 um) fed from
``gate``. One is compared against 0.25 uA and one against 4 uA from the bias diode, so
the flag rises when the sink current falls below about 15 uA or rises above about
150 uA, whatever the threshold voltage does. Three inverters and a NAND turn the two
comparisons into ``limit``.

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

We recommend CTLE code 8 and VGA code 0 as the reset codes, with ``fast`` high from
reset until training ends. At those codes the front end has 73 dBohm and 2.2 GHz at tt
and 75 dBohm and 2.0 GHz at ss_cold. Lower CTLE codes have more gain and less
bandwidth, and at ss_cold codes below 4 fall under 1.6 GHz with VGA code 0. Higher VGA
codes add gain but cut bandwidth (with VGA code 7, ss_cold needs CTLE code 12 or more),
and they raise the DCOC corner.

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
     - high when the sink current is below about 15 uA or above about 150 uA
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
     - 74.1 dBohm
     - 75.1 dBohm
   * - Loss at 1.25 GHz (loss_1g25_db)
     - 6.2 dB
     - 5.7 dB
   * - Single-pole fit of that loss (pole_fit_mhz)
     - 701 MHz
     - 761 MHz
   * - -3 dB frequency (f3db_hz)
     - 762 MHz
     - 918 MHz
   * - ``out`` at DC (out_dc)
     - 0.849 V
     - 0.824 V
   * - ``ref`` at DC (ref_dc)
     - 0.850 V
     - 0.826 V
   * - Sink gate at 70 uA (gate_dc)
     - 0.965 V
     - 0.975 V
   * - TIA and dummy power (tia_power_mw)
     - 5.62 mW
     - 2.28 mW

.. list-table:: tia_noise (output noise of out - ref to 2.5 GHz over the transimpedance at 100 MHz)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
   * - Input-referred noise (input_noise_ua)
     - 0.18 uA
     - 0.18 uA
     - 0.20 uA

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
   * - Unity-gain frequency on 8 pF, tracking (funity_track_khz)
     - 0.54 kHz
     - 0.71 kHz
   * - Unity-gain frequency on 8 pF, fast (funity_fast_khz)
     - 269 kHz
     - 265 kHz
   * - DC gain, tracking and fast (gain_track, gain_fast)
     - 165, 245
     - 151, 240
   * - Input offset, tracking and fast (offset_track_mv, offset_fast_mv)
     - -0.7 mV, 1.3 mV
     - 1.0 mV, 2.1 mV
   * - Gate voltage where ``limit`` rises, low and high end (limit_low_v, limit_high_v)
     - 0.76 V, 1.18 V
     - 0.82 V, 1.19 V
   * - Power, tracking and fast (amp_power_uw, amp_power_fast_uw)
     - 11 uW, 50 uW
     - 10 uW, 40 uW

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
     - 73.0 dBohm
     - 75.4 dBohm
   * - Peak of the response (zt_peak_db)
     - 74.9 dBohm
     - 80.2 dBohm
   * - -3 dB bandwidth (f3db_hz)
     - 2.25 GHz
     - 1.98 GHz
   * - DCOC high-pass corner (fhp_hz)
     - 0.41 MHz
     - 0.52 MHz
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
     - 37.1 mW
     - 15.1 mW

.. list-table:: frontend_noise (CTLE code 8, VGA code 0)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
   * - Input-referred noise (input_noise_ua)
     - 0.45 uA
     - 0.46 uA
     - 0.49 uA

.. list-table:: review_r3_polarity (CTLE code 8, VGA code 0, fast setting, +10 uA at 1 us)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - Change of ``out_p - out_n`` 50 ns after the step (step_mv)
     - +40.1 mV
     - +48.5 mV
   * - Its sign (step_sign)
     - +1
     - +1
   * - Residual 6 us to 7 us after the step (residual_mv)
     - 0.12 mV
     - 0.10 mV
   * - Time to stay within 1 mV (settling_us)
     - 1.39 us
     - 1.15 us

.. list-table:: review_r8_dcoc_corner (120 uA average, DCOC high-pass corner from photocurrent to out_p - out_n)
   :header-rows: 1

   * - Setting, CTLE code, VGA code
     - tt
     - ss_cold
   * - tracking, 0, 0
     - 1.9 kHz
     - 3.6 kHz
   * - tracking, 0, 7 (highest gain)
     - 11.3 kHz
     - 21.6 kHz
   * - tracking, 15, 0 (lowest gain)
     - 0.38 kHz
     - 0.57 kHz
   * - tracking, 15, 7
     - 2.6 kHz
     - 4.3 kHz
   * - fast, 0, 0
     - 0.89 MHz
     - 1.20 MHz
   * - fast, 0, 7
     - 4.85 MHz
     - 6.35 MHz
   * - fast, 15, 0
     - 0.19 MHz
     - 0.20 MHz
   * - fast, 15, 7
     - 1.24 MHz
     - 1.47 MHz

The same bench at ff_cold, ff_hot and ss_hot gives a highest tracking corner of
14.3 kHz, 5.2 kHz and 7.0 kHz, all at CTLE code 0 and VGA code 7.

Open items
----------

- The TIA input pole is near 700 MHz instead of 320 MHz. The CTLE zero has been moved
  toward it, but the response still peaks by 1.8 dB at tt and 4.8 dB at ss_cold at
  the default codes, and by up to 8 dB at ss_cold at the top CTLE codes.
- The fast DCOC corner is 0.4 MHz to 0.5 MHz at the default codes, under the 1 MHz
  of the plan. It reaches 6 MHz at the highest-gain codes, which is why the fast tail
  was not raised further (the sense low-pass sits near 15 MHz).
- The DCOC amplifier's own offset (up to 2 mV systematic and a 2.4 mV sigma from
  mismatch) reaches the slicers unchanged, because slicer calibration ties the latch
  inputs to ``vcm``. Only the edge slicers' background trim can absorb it.
- The TIA is not yet drawn, and the pad's metal capacitance is an estimate.
