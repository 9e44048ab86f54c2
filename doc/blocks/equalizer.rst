Equalizer: CTLE, VGA stage and CMFB
===================================

The equalizer takes the two TIA outputs (the signal half and the reference half) and hands the slicers a difference with the TIA input pole cancelled and about 12 dB of extra gain. Each half has one CTLE half and three VGA stages, and a CMFB sits across every VGA stage pair. Every block is a single inverting stage, so the chain from the TIA input to the slicers inverts five times.

Every amplifier inverter of the chain is the same low-Vt pair: sky130_fd_pr__nfet_01v8_lvt at L = 0.15 um and sky130_fd_pr__pfet_01v8_lvt at L = 0.35 um, with Wp/Wn = 2. We call one nfet of 1 um with its 2 um pfet a unit. The TIA uses the same pair, so the chain is DC-coupled and every node idles at the trip point, 0.850 V at tt and 0.830 V at ss_cold for the 2 um fingers used here. The standard-Vt pair was tried first and can't reach 4 GHz at ss_cold (see the note on the chain flavour). The kit bins the low-Vt models by finger width, so the blocks keep 2 um n fingers and 4 um p fingers, and every bench takes its trip point from a single-finger inverter of that size.

CTLE
----

One ``ctle`` instance is one half. The main inverter (12 units) drives the output. A copy inverter (8 units, with an equal diode-connected inverter as its load) repeats the input at unity gain and drives a 100 ohm res_high_po into the node ``lp``. That node is loaded by the gates of the tuned gm branch and by four MIM steps. The gm branch inverts ``lp`` back onto the output, so it subtracts a low-pass copy of the input from the main path. At DC the two nearly cancel, and above the low-pass pole only the main inverter is left, which gives a zero B times below the low-pass pole, with B = gm_main / (gm_main - gm_lowpass).

The code sets B. Each code bit enables a binary step of the gm branch (0.51 unit for bit 0) and at the same time disconnects the matching MIM step (27 fF for bit 0), so the low-pass pole rises with the boost and the zero stays near the TIA input pole, about 620 MHz at tt. The base of the gm branch (6.4 units) and every step sit behind source switches of the same proportions, always on for the base, so the gm ratio holds over the corners. The low-pass time constant is mostly the copy inverter's source resistance (about 200 ohm at tt) with the resistor, against the gates and the MIM, so the zero follows the inverter speed as well as the resistor and capacitor corners. Above code 11 the time constant can't shrink any further, so the top codes boost from below the pole. They are kept because the front end needs them for its bandwidth at the slow corners. The output load is an active inductor of 5 units whose gate is fed through 2.4 kohm, which adds a little peaking above 3 GHz.

For example, at code 10 and tt the CTLE has -6.6 dB at DC, the zero at 574 MHz and a peak of +5.7 dB, so the boost from DC to the peak is 12.3 dB and the fitted zero-to-pole ratio is 19.2 dB.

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

We start the first lane at CTLE code 10 and VGA code 4. Code 10 gives 19 dB of fitted boost (12 dB from DC to the peak) and -6.5 dB at 100 MHz at tt, and VGA code 4 gives 12.1 dB for the three stage pairs at tt. With the TIA as it stands the front end then reaches 1.88 GHz with 1.8 dB of peaking at tt. Training moves both codes, and at ss_hot it will need CTLE code 12 or above (see review_r11_bandwidth below).

Results
-------

All figures come from the schematic. Each bench was run at tt and at ss_cold with ``signoff sim signoff/piro.toml BENCH --corner tt`` and ``--corner ss_cold``, where BENCH is the name in the table heading.

The CTLE is driven from a source at the trip point behind 200 ohm and loaded by one VGA stage, which is in turn loaded by another. Zero and pole come from a least-squares fit of one real zero over one real pole between 100 MHz and 1.5 GHz, and the bandwidth is where the gain falls 3 dB below its peak. From code 12 up at tt (code 14 up at ss_cold) the low-pass pole lies beyond the fit band, the fit finds none and the bench prints none.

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
     - 0.4
     - 7.1
     - 732
     - 5.38
     - 0.9
     - 6.8
     - 529
     - 4.43
   * - 2
     - -0.6
     - 7.8
     - 703
     - 5.48
     - -0.1
     - 7.6
     - 508
     - 4.51
   * - 4
     - -1.9
     - 8.8
     - 665
     - 5.62
     - -1.5
     - 8.8
     - 468
     - 4.59
   * - 6
     - -3.1
     - 9.8
     - 643
     - 5.76
     - -2.8
     - 9.8
     - 453
     - 4.71
   * - 8
     - -4.8
     - 11.0
     - 599
     - 5.96
     - -4.7
     - 11.5
     - 401
     - 4.83
   * - 10
     - -6.5
     - 12.3
     - 574
     - 6.23
     - -6.6
     - 13.0
     - 383
     - 5.03
   * - 12
     - -8.9
     - 14.2
     - 523
     - 6.64
     - -9.7
     - 15.6
     - 323
     - 5.31
   * - 13
     - -10.2
     - 15.1
     - 506
     - 6.94
     - -11.0
     - 16.6
     - 315
     - 5.54
   * - 14
     - -11.8
     - 16.3
     - 478
     - 7.36
     - -13.1
     - 18.3
     - 283
     - 5.85
   * - 15
     - -13.6
     - 17.6
     - 450
     - 7.98
     - -15.1
     - 19.9
     - 266
     - 6.36

The fitted zero-to-pole ratio runs from 8.1 dB at code 0 to 24.8 dB at code 11 at tt (7.5 dB to 26.0 dB at code 13 at ss_cold). The output stays between 0.851 V and 0.857 V over the codes at tt and between 0.821 V and 0.830 V at ss_cold. One half draws 4.56 mW at code 0 to 5.36 mW at code 15 at tt, so the pair takes 10.2 mW at code 10. Each half loads the TIA with 117 fF to 120 fF at 1 GHz over the codes at tt (109 fF to 113 fF at ss_cold).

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

review_r10_ctle_zero drives the CTLE pair from the TIA with the bench photodiode (c_pd), bond wire (l_bond) and rx_pad, with the DCOC loop closed in its fast setting, and loads it with a VGA stage pair. The TIA pole is one real pole fitted to the transimpedance over the same band as the zero. The fitted TIA pole is 623 MHz at tt and 569 MHz at ss_cold, with 7.1 dB and 7.7 dB of loss at 1.25 GHz.

.. list-table:: review_r10_ctle_zero (CTLE zero over the fitted TIA pole)
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
   * - 0
     - 1.18
     - 0.94
   * - 4
     - 1.07
     - 0.83
   * - 7
     - 1.02
     - 0.80
   * - 8
     - 0.96
     - 0.71
   * - 10
     - 0.92
     - 0.68
   * - 13
     - 0.81
     - 0.56
   * - 15
     - 0.72
     - 0.47

The goal of 20% holds at codes 0 to 13 at tt and at codes 0 to 7 at ss_cold, and it is missed at the others.

review_r11_bandwidth runs the TIA, the CTLE pair at every code and the three VGA stage pairs at code 4 into eight real slicers with their clock held high. The front-end figures follow the TIA as it stands in the same runs. The VGA stages hardly move with the CTLE code, at 8.2 GHz, 7.1 GHz and 6.7 GHz at tt and 5.9 GHz, 5.0 GHz and 6.3 GHz at ss_cold for stages 1, 2 and 3 (the last into the slicers).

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
     - 5.43
     - 86.6
     - 1.28
     - 1.0
     - 4.49
     - 90.0
     - 1.22
     - 2.1
   * - 4
     - 5.66
     - 84.4
     - 1.46
     - 0.9
     - 4.64
     - 87.6
     - 1.37
     - 3.0
   * - 7
     - 5.89
     - 82.5
     - 1.62
     - 1.2
     - 4.82
     - 85.9
     - 1.48
     - 3.4
   * - 8
     - 5.99
     - 81.5
     - 1.72
     - 1.5
     - 4.87
     - 84.4
     - 1.60
     - 4.1
   * - 10
     - 6.26
     - 79.8
     - 1.88
     - 1.8
     - 5.06
     - 82.6
     - 1.74
     - 4.6
   * - 13
     - 6.94
     - 76.0
     - 2.29
     - 2.7
     - 5.55
     - 78.2
     - 2.13
     - 6.1
   * - 15
     - 7.92
     - 72.7
     - 2.69
     - 3.5
     - 6.35
     - 74.1
     - 2.52
     - 7.4

At ss_hot (``--corner ss_hot``, schematic) the front end reaches 1.61 GHz from CTLE code 12 and 1.91 GHz at code 15 with the VGA at code 4. Every block keeps at least 4.1 GHz there at every CTLE code.

Open points
-----------

- The CTLE zero falls faster than the TIA pole toward ss_cold, because the copy inverter's source resistance is most of the low-pass time constant, so R10 is met only at the lower codes there. At the top codes the zero sits below the pole at every corner, by design.
- The front end peaks by 4 dB to 7 dB at ss_cold at the codes that give 1.6 GHz. Part of it is already there at CTLE code 0 (2.1 dB).
- The boost from DC to the peak tops out at 17.6 dB at tt (19.9 dB at ss_cold), and 24 dB is reached only as a fitted zero-to-pole ratio.
- The VGA stage at code 7 keeps 3.9 GHz at ss_cold and 3.6 GHz at ss_hot, just under the 4 GHz.
- The CMFB keeps the common-mode gain near unity rather than well below it, and it costs about 0.3 dB of differential gain for each stage pair.
- The CTLE pair draws 10.2 mW at code 10 at tt, and 18.6 mW at ff_hot at code 15 (ctle_ac, schematic).
