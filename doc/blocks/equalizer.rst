Equalizer: CTLE, VGA stage and CMFB
===================================

The equalizer takes the two TIA outputs (the signal half and the reference half) and hands the slicers a difference with the TIA input pole cancelled and about 12 dB of extra gain. Each half has one CTLE half and three VGA stages, and a CMFB sits across every VGA stage pair. Every block is a single inverting stage, so the chain from the TIA input to the slicers inverts five times.

Every amplifier inverter of the chain is the same low-Vt pair: sky130_fd_pr__nfet_01v8_lvt at L = 0.15 um and sky130_fd_pr__pfet_01v8_lvt at L = 0.35 um, with Wp/Wn = 2. We call one nfet of 1 um with its 2 um pfet a unit. The TIA uses the same pair, so the chain is DC-coupled and every node idles at the trip point, 0.850 V at tt and 0.830 V at ss_cold for the 2 um fingers used here. The standard-Vt pair was tried first and can't reach 4 GHz at ss_cold (see the note on the chain flavour). The kit bins the low-Vt models by finger width, so the blocks keep 2 um n fingers and 4 um p fingers, and every bench takes its trip point from a single-finger inverter of that size.

CTLE
----

One ``ctle`` instance is one half. The main inverter (12 units) drives the output. A copy inverter (8 units, with an equal diode-connected inverter as its load) repeats the input at unity gain and drives a 100 ohm res_high_po into the node ``lp``. That node is loaded by the gates of the tuned gm branch and by four MIM steps. The gm branch inverts ``lp`` back onto the output, so it subtracts a low-pass copy of the input from the main path. At DC the two nearly cancel, and above the low-pass pole only the main inverter is left, which gives a zero B times below the low-pass pole, with B = gm_main / (gm_main - gm_lowpass).

The code sets B. Each code bit enables a binary step of the gm branch (0.51 unit for bit 0) and at the same time disconnects a MIM step, so the low-pass pole rises with the boost and the zero stays near the TIA input pole, about 310 MHz at tt. The MIM steps are 60 fF, 129 fF, 305 fF and 615 fF for bits 0 to 3. They are not binary, because the zero is B times the time constant and B grows faster than linearly with the code, so each size was set in simulation against review_r10_ctle_zero at tt and ss_cold. The base of the gm branch (6.4 units) and every step sit behind source switches of the same proportions, always on for the base, so the gm ratio holds over the corners. The low-pass time constant is the copy inverter's source resistance (about 200 ohm at tt) and a 160 ohm resistor, against the gates and the MIM, so the zero follows the inverter speed as well as the resistor and capacitor corners. The output load is an active inductor of 5 units whose gate is fed through 2.4 kohm, which adds a little peaking above 3 GHz.

For example, at code 10 and tt the CTLE has -6.6 dB at DC, the zero at 270 MHz and a peak of +6.8 dB, so the boost from DC to the peak is 13.4 dB and the fitted zero-to-pole ratio is 13.5 dB.

A feedback form, in which a low-passed copy of the output drives the tuned branch back onto the output, would fix the zero by the RC alone. By hand calculation the branch then needs B - 1 times the output conductance, and its drain capacitance by itself keeps the output pole below 5 GHz at B = 10 at ss_cold, so we did not use it.

``code`` and ``code_b`` must be exact complements. Both halves take the same code. The CTLE pair needs no CMFB, because its load is diode-connected at DC and holds the output at the trip point at every code.

VGA stage
---------

The input inverter (14 units) drives an active-inductor load: a base inverter of 4.5 units and three binary steps (0.9, 1.8 and 3.6 units) whose gates all hang on ``out`` through one 500 ohm res_high_po. A code bit switches its load step off, so the gain rises with the code. The gate resistor lifts the load impedance at high frequency, which peaks the low codes a little and keeps 4 GHz at ss_cold for every code but the top one.

CMFB
----

``cmfb`` holds the output common mode of one VGA stage pair. Two diode-connected inverters (3 units) and two cross-coupled inverters (3.25 units) sit between ``in_p`` and ``in_n``. For a difference the cross pair cancels the diodes, while for the common mode they add, so the pair sees about 3.7 mS per side at tt for the common mode and almost nothing for the difference. Because only the signal half carries data, the CMFB also turns it into a true difference, the reference half moving opposite to the signal half.

``ctrl`` is the sensed common mode, the midpoint of two 51 kohm res_high_po from ``in_p`` and ``in_n``, filtered by 200 fF of MIM. It sits at the output common mode (0.853 V at tt) and serves as ``vcm`` for the slicers. Its source resistance is about 25 kohm, so it settles in about 5 ns with its own capacitor.

Ports
-----

.. list-table:: ctle
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - input
     - TIA output (``out`` for the signal half, ``ref`` for the reference half)
   * - out
     - output
     - to the first VGA stage, inverted
   * - code3 ... code0
     - input
     - boost code, 0 lowest boost, full-swing logic
   * - code_b3 ... code_b0
     - input
     - complement of ``code``
   * - vdd, vss
     - supply
     - 1.8 V and ground

.. list-table:: vga_stage
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in
     - input
     - previous stage output
   * - out
     - output
     - to the next stage or the slicers, inverted
   * - code2 ... code0
     - input
     - gain code, 0 lowest gain, full-swing logic
   * - code_b2 ... code_b0
     - input
     - complement of ``code``
   * - vdd, vss
     - supply
     - 1.8 V and ground

.. list-table:: cmfb
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - in_p
     - inout
     - reference half output of the stage pair
   * - in_n
     - inout
     - signal half output of the stage pair
   * - ctrl
     - output
     - sensed common mode, the slicers' ``vcm`` on the last pair
   * - vdd, vss
     - supply
     - 1.8 V and ground

Default codes
-------------

The first lane started at CTLE code 10 and VGA code 4, chosen for the first TIA. With the TIA sized for noise its input pole sits near 310 MHz, and the CTLE must boost more: at VGA code 4 the front end reaches 1.6 GHz at tt from CTLE code 12 (1.70 GHz), at ss_cold from code 12 (1.74 GHz) and at ss_hot only at code 15 (1.71 GHz), while VGA code 0 leaves more room (CTLE code 12 reaches 1.76 GHz at ss_hot, see the front-end document). Training moves both codes.

Results
-------

All figures come from the schematic, with the TIA sized for noise and the MIM steps above. Each bench was run at tt and at ss_cold with ``signoff sim signoff/piro.toml BENCH --corner tt`` and ``--corner ss_cold``, where BENCH is the name in the table heading.

The CTLE is driven from a source at the trip point behind 200 ohm and loaded by one VGA stage, which is in turn loaded by another. Zero and pole come from a least-squares fit of one real zero over one real pole between 100 MHz and 1.5 GHz, and the bandwidth is where the gain falls 3 dB below its peak. At code 15 at tt the low-pass pole lies beyond the fit band, the fit finds none and the bench prints none.

.. list-table:: ctle_ac (gain at 100 MHz, boost from DC to the peak, fitted zero, -3 dB bandwidth)
   :header-rows: 1

   * - Code
     - tt gain (dB)
     - tt boost (dB)
     - tt zero (MHz)
     - tt BW (GHz)
     - ss_cold gain (dB)
     - ss_cold boost (dB)
     - ss_cold zero (MHz)
     - ss_cold BW (GHz)
   * - 0
     - 0.8
     - 7.4
     - 361
     - 5.23
     - 1.7
     - 7.1
     - 293
     - 4.33
   * - 2
     - -0.2
     - 8.3
     - 331
     - 5.29
     - 0.7
     - 8.0
     - 265
     - 4.38
   * - 4
     - -1.4
     - 9.4
     - 308
     - 5.36
     - -0.6
     - 9.3
     - 236
     - 4.41
   * - 6
     - -2.6
     - 10.5
     - 289
     - 5.42
     - -1.8
     - 10.4
     - 218
     - 4.47
   * - 8
     - -4.3
     - 11.9
     - 281
     - 5.52
     - -3.7
     - 12.3
     - 197
     - 4.53
   * - 10
     - -6.0
     - 13.4
     - 270
     - 5.63
     - -5.6
     - 14.0
     - 185
     - 4.62
   * - 12
     - -8.5
     - 15.5
     - 280
     - 5.89
     - -8.7
     - 16.8
     - 175
     - 4.78
   * - 13
     - -9.8
     - 16.6
     - 279
     - 6.05
     - -10.1
     - 18.0
     - 174
     - 4.91
   * - 14
     - -11.5
     - 17.8
     - 286
     - 6.34
     - -12.2
     - 19.8
     - 169
     - 5.12
   * - 15
     - -13.3
     - 19.2
     - 291
     - 6.81
     - -14.4
     - 21.4
     - 171
     - 5.49

The fitted zero-to-pole ratio runs from 6.6 dB at code 0 to 22.6 dB at code 14 at tt (6.8 dB to 27.8 dB at code 15 at ss_cold). The output stays between 0.851 V and 0.857 V over the codes at tt and between 0.821 V and 0.830 V at ss_cold. One half draws 4.56 mW at code 0 to 5.36 mW at code 15 at tt, so the pair takes 10.2 mW at code 10. Each half loads the TIA with 117 fF to 121 fF at 1 GHz over the codes at tt (110 fF to 114 fF at ss_cold).

The VGA stage is driven by a stage at code 4 and loaded by a third. The bandwidth is taken 3 dB below the gain at 100 MHz.

.. list-table:: vga_ac (one stage, gain at 100 MHz, peaking, -3 dB bandwidth, supply power)
   :header-rows: 1

   * - Code
     - tt gain (dB)
     - tt peaking (dB)
     - tt BW (GHz)
     - tt power (mW)
     - ss_cold gain (dB)
     - ss_cold BW (GHz)
   * - 0
     - 1.4
     - 2.4
     - 13.7
     - 2.83
     - 1.7
     - 10.8
   * - 1
     - 2.0
     - 1.9
     - 12.6
     - 2.74
     - 2.3
     - 9.9
   * - 2
     - 2.7
     - 1.3
     - 11.4
     - 2.64
     - 3.0
     - 8.9
   * - 3
     - 3.4
     - 0.8
     - 10.3
     - 2.55
     - 3.7
     - 7.9
   * - 4
     - 4.3
     - 0.3
     - 9.0
     - 2.45
     - 4.7
     - 6.8
   * - 5
     - 5.2
     - 0.0
     - 7.9
     - 2.36
     - 5.5
     - 5.8
   * - 6
     - 6.2
     - 0.0
     - 6.5
     - 2.26
     - 6.7
     - 4.7
   * - 7
     - 7.3
     - 0.0
     - 5.4
     - 2.17
     - 7.7
     - 3.9

The three-stage chain runs both halves with a CMFB on every pair, from sources at the trip point behind 300 ohm, into 100 fF of MIM per side in place of the eight slicer inputs. Gain is the difference at the outputs over the signal input at 100 MHz, and the power includes the three CMFBs.

.. list-table:: vga_chain (three stage pairs with CMFB)
   :header-rows: 1

   * - Code
     - tt gain (dB)
     - tt BW (GHz)
     - tt power (mW)
     - ss_cold gain (dB)
     - ss_cold BW (GHz)
   * - 0
     - 3.7
     - 7.95
     - 21.2
     - 5.4
     - 5.66
   * - 2
     - 7.5
     - 6.28
     - 20.1
     - 9.4
     - 4.13
   * - 3
     - 9.6
     - 5.36
     - 19.6
     - 11.4
     - 3.38
   * - 4
     - 12.1
     - 4.25
     - 19.0
     - 14.4
     - 2.52
   * - 5
     - 14.6
     - 3.29
     - 18.4
     - 16.8
     - 2.01
   * - 7
     - 20.7
     - 1.93
     - 17.3
     - 23.3
     - 1.27

Code 0 peaks by 4.1 dB over the chain at tt (1.9 dB at ss_cold). The outputs sit at 0.852 V at tt and 0.827 V at ss_cold at every code.

.. list-table:: cmfb_hold (one stage pair at code 4, common-mode offset of both inputs from -100 mV to +100 mV)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
   * - output common mode at zero offset (V)
     - 0.853
     - 0.827
   * - common-mode gain with the CMFB
     - -0.92
     - -1.07
   * - common-mode gain without it
     - -1.70
     - -2.05
   * - differential gain with / without it (dB)
     - 4.0 / 4.3
     - 4.8 / 5.0
   * - power of one CMFB (mW)
     - 1.42
     - 0.59

Review checks
-------------

review_r10_ctle_zero drives the CTLE pair from the TIA with the bench photodiode (c_pd), bond wire (l_bond) and rx_pad, with the DCOC loop closed in its fast setting, and loads it with a VGA stage pair. The TIA pole is one real pole fitted to the transimpedance over the same band as the zero. The fitted TIA pole is 306 MHz at tt and 321 MHz at ss_cold, with 12.5 dB and 12.1 dB of loss at 1.25 GHz.

.. list-table:: review_r10_ctle_zero (CTLE zero over the fitted TIA pole)
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
   * - 0
     - 1.18
     - 0.92
   * - 3
     - 1.03
     - 0.80
   * - 4
     - 1.01
     - 0.74
   * - 7
     - 0.91
     - 0.67
   * - 8
     - 0.92
     - 0.62
   * - 10
     - 0.88
     - 0.58
   * - 13
     - 0.90
     - 0.55
   * - 15
     - 0.94
     - 0.53

The goal of 20% holds at every code at tt (0.86 to 1.18) and at codes 0 to 3 at ss_cold, and it is missed at the others there, down to 0.53 at code 14. At ss_hot the same bench fits the pole at 259 MHz and gives 0.76 to 1.20, within 20% at codes 0 to 9 and 15. The TIA pole rises by 5% from tt to ss_cold while the zero falls, so the two corners can't both be centred. We centred tt, because the zero below the pole at ss_cold adds peaking there but no loss of bandwidth.

review_r11_bandwidth runs the TIA, the CTLE pair at every code and the three VGA stage pairs at code 4 into eight real slicers with their clock held high. The front-end figures follow the TIA as it stands in the same runs. The VGA stages hardly move with the CTLE code, at 8.2 GHz, 7.1 GHz and 6.6 GHz at tt and 5.9 GHz, 5.0 GHz and 6.2 to 6.5 GHz at ss_cold for stages 1, 2 and 3 (the last into the slicers).

.. list-table:: review_r11_bandwidth (CTLE bandwidth into its real load, and the whole front end)
   :header-rows: 1

   * - CTLE code
     - tt CTLE BW (GHz)
     - tt front end (dBohm)
     - tt front-end BW (GHz)
     - tt peaking (dB)
     - ss_cold CTLE BW (GHz)
     - ss_cold front end (dBohm)
     - ss_cold front-end BW (GHz)
     - ss_cold peaking (dB)
   * - 0
     - 5.28
     - 90.2
     - 0.67
     - 1.0
     - 4.39
     - 94.0
     - 0.76
     - 0.9
   * - 4
     - 5.40
     - 88.0
     - 0.85
     - 0.6
     - 4.47
     - 91.8
     - 0.94
     - 1.7
   * - 7
     - 5.50
     - 86.1
     - 1.05
     - 0.7
     - 4.56
     - 90.1
     - 1.09
     - 2.3
   * - 8
     - 5.57
     - 85.1
     - 1.15
     - 0.7
     - 4.57
     - 88.6
     - 1.22
     - 2.8
   * - 10
     - 5.68
     - 83.4
     - 1.37
     - 0.9
     - 4.66
     - 86.9
     - 1.40
     - 3.4
   * - 12
     - 5.92
     - 80.9
     - 1.70
     - 0.9
     - 4.82
     - 83.7
     - 1.74
     - 4.1
   * - 13
     - 6.08
     - 79.6
     - 1.89
     - 1.0
     - 4.94
     - 82.3
     - 1.89
     - 4.3
   * - 15
     - 6.78
     - 76.1
     - 2.38
     - 1.0
     - 5.51
     - 78.1
     - 2.35
     - 4.9

At ss_hot (``--corner ss_hot``, schematic) the front end reaches 1.57 GHz at CTLE code 14 and 1.71 GHz at code 15 with the VGA at code 4. Every block keeps at least 4.08 GHz there at every CTLE code, the least being the CTLE at code 0.

Open points
-----------

- The CTLE zero falls toward ss_cold while the TIA pole rises, so R10 is met only at codes 0 to 3 there. The top codes also boost more at cold (21.4 dB against 19.2 dB from DC to the peak at code 15, ctle_ac).
- The front end peaks by 4.1 dB to 4.9 dB at ss_cold at the codes that give 1.6 GHz with the VGA at code 4 (review_r11_bandwidth).
- The boost from DC to the peak tops out at 19.2 dB at tt (21.4 dB at ss_cold), and 24 dB is reached only as a fitted zero-to-pole ratio.
- The VGA stage at code 7 keeps 3.9 GHz at ss_cold and 3.6 GHz at ss_hot, just under the 4 GHz.
- The CMFB keeps the common-mode gain near unity rather than well below it, and it costs about 0.3 dB of differential gain for each stage pair.
- The CTLE pair draws 10.2 mW at code 10 at tt, and 18.6 mW at ff_hot at code 15 (ctle_ac, schematic).
