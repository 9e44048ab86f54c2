Equalizer: CTLE, VGA stage and CMFB
===================================

The equalizer takes the two TIA outputs (the signal half and the reference half) and hands the slicers a difference with the TIA input pole cancelled and about 12 dB of extra gain. Each half has one CTLE half and three VGA stages, and a CMFB sits across every VGA stage pair. Every block is a single inverting stage, so the chain from the TIA input to the slicers inverts five times.

Every amplifier inverter of the chain is the same low-Vt pair: sky130_fd_pr__nfet_01v8_lvt at L = 0.15 um and sky130_fd_pr__pfet_01v8_lvt at L = 0.35 um, with Wp/Wn = 2. We call one nfet of 1 um with its 2 um pfet a unit. The TIA uses the same pair, so the chain is DC-coupled and every node idles at the trip point, 0.850 V at tt and 0.830 V at ss_cold for the 2 um fingers used here. The standard-Vt pair was tried first and can't reach 4 GHz at ss_cold (see the note on the chain flavour). The kit bins the low-Vt models by finger width, so the blocks keep 2 um n fingers and 4 um p fingers, and every bench takes its trip point from a single-finger inverter of that size.

CTLE
----

One ``ctle`` instance is one half. Both inverters of the CTLE take their gate from a divider tap, not from the TIA output itself. The main inverter (12 units) drives the output. A copy inverter (8 units, with an equal diode-connected inverter as its load) repeats the tap at unity gain and drives a 2.3 kohm res_high_po into the node ``lp``, which is loaded only by the gates of the tuned gm branch. The gm branch inverts ``lp`` back onto the output, so it subtracts a low-pass copy of the input from the main path. At DC the two nearly cancel, and above the low-pass pole only the main inverter is left, which gives a zero B times below the low-pass pole, with B = gm_main / (gm_main - gm_lowpass).

The code sets B. Each code bit enables a binary step of the gm branch (0.42 unit for bit 0, the narrowest low-Vt device) on top of a base of 6.4 units. The base and every step sit behind source switches of the same proportions, always on for the base, so the gm ratio holds over the corners. The low-pass time constant hardly changes with the code, so the zero falls as the boost rises, from about 560 MHz at code 0 to 160 MHz at code 15 at tt. That sweep is deliberate. The corners move the CTLE's zero against the TIA pole by up to two times at one code (the copy inverter, the resistor and the gates are all slower at ss, while the TIA pole hardly moves with the process), so a zero that stayed put over the codes could sit on the pole at one corner only. With the sweep every corner has codes on the pole, and training chooses among them (see the note on the CTLE zero across the corners). The output load is an active inductor of 5 units whose gate is fed through 3.7 kohm, which peaks from about 2 GHz and gives back the bandwidth that the smaller boost costs.

The top code's boost is held to about 19 dB at ss_cold, so its DC gain stays at -16.5 dB there, 2.1 times the -22.7 dB of the old code map. The smaller the DC gain, the more a mismatch of the gm ratio moves it, and every offset of the chain reaches the TIA output divided by it (see the document on the front end under mismatch).

For example, at code 10 and tt the CTLE, divider included, has -12.0 dB at DC, the zero at 278 MHz and a peak of +1.6 dB, so the boost from DC to the peak is 13.7 dB.

A feedback form, in which a low-passed copy of the output drives the tuned branch back onto the output, would fix the zero by the RC alone. By hand calculation the branch then needs B - 1 times the output conductance, and its drain capacitance by itself keeps the output pole below 5 GHz at B = 10 at ss_cold, so we did not use it.

``code`` and ``code_b`` must be exact complements. Both halves take the same code. The CTLE pair needs no CMFB, because its load is diode-connected at DC and holds the output at the trip point at every code.

Input divider
~~~~~~~~~~~~~

At 100 uA peak to peak the TIA output swings 0.75 V at tt and up to 0.89 V at ss_hot on the signal half alone. That is enough to nearly turn off one device of each CTLE inverter at the ends of the swing, and the main path and the low-pass path then compress differently, which the subtraction magnifies (see the note on the equaliser's linear range). The divider takes the swing down to about 0.44 of the TIA output before it reaches any gate. A res_high_po of about 3 kohm runs from ``in`` to the tap ``gate``, and one of about 1.9 kohm runs from ``gate`` to a self-biased inverter of 4 units, which idles at the trip point. The tap therefore sits at the trip point too and the TIA sees no DC load.

The gates behind the tap (the main inverter with its Miller part, and the copy inverter) form about 120 fF at tt, more at ff_hot. Without compensation the divider would add a pole near 1 GHz, so a MIM capacitor of about 113 fF sits across the 3 kohm resistor. The compensation holds when the series capacitor over the tap's capacitance equals the shunt resistance over the series resistance. Gate capacitance and MIM move in opposite directions over the process corners, so we sized the MIM for a flat tap at ff_hot, where the gates are largest against it. The slow corners are then slightly over-compensated and rise by about 1.3 dB at 2.5 GHz, which acts as a mild passive zero.

The divider costs about 7 dB of gain ahead of the CTLE. The VGA's load steps were cut from 0.9 to 0.7 unit to win back part of it at the low VGA codes (see below). Each half now loads the TIA with about 58 fF at 1 GHz at tt, half of what the CTLE's gates alone presented.

VGA stage
---------

The input inverter (14 units) drives an active-inductor load: a base inverter of 4.5 units and three binary steps (0.7, 1.4 and 2.8 units) whose gates all hang on ``out`` through one 500 ohm res_high_po. A code bit switches its load step off, so the gain rises with the code. The gate resistor lifts the load impedance at high frequency, which peaks the low codes a little and keeps 4 GHz at ss_cold for every code but the top one.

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

The first lane started at CTLE code 10 and VGA code 4, chosen for the first TIA. With the TIA sized for noise its input pole sat near 310 MHz before the divider, and the CTLE must boost more: at VGA code 4 the front end reaches 1.6 GHz at tt from CTLE code 12 (1.70 GHz), at ss_cold from code 12 (1.74 GHz) and at ss_hot only at code 15 (1.71 GHz), while VGA code 0 leaves more room (CTLE code 12 reaches 1.76 GHz at ss_hot, see the front-end document). Training moves both codes.

Results
-------

All figures come from the schematic, with the TIA sized for noise. The CTLE's figures are from revision f3444d3, which let the zero sweep over the codes, and the VGA's from revision 2e22e9b, which put the divider in and cut the VGA's load steps. The cmfb_hold table is older and was not rerun. Each bench was run with ``signoff sim signoff/piro.toml BENCH --corner C``, where BENCH is the name in the table heading.

The CTLE is driven from a source at the trip point behind 200 ohm and loaded by one VGA stage, which is in turn loaded by another. Zero and pole come from a least-squares fit of one real zero over one real pole between 100 MHz and 1.5 GHz, and the bandwidth is where the gain falls 3 dB below its peak. The low-pass pole now lies inside the fit band at every code.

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
     - -6.7
     - 9.1
     - 564
     - 4.7
     - -6.0
     - 9.6
     - 444
     - 3.9
   * - 2
     - -7.5
     - 9.8
     - 504
     - 4.8
     - -6.8
     - 10.3
     - 401
     - 3.9
   * - 4
     - -8.4
     - 10.6
     - 440
     - 4.8
     - -7.8
     - 11.3
     - 349
     - 4.0
   * - 6
     - -9.3
     - 11.5
     - 385
     - 4.9
     - -8.7
     - 12.2
     - 308
     - 4.0
   * - 8
     - -10.4
     - 12.5
     - 328
     - 4.9
     - -10.0
     - 13.6
     - 256
     - 4.0
   * - 10
     - -11.5
     - 13.7
     - 278
     - 5.0
     - -11.0
     - 14.7
     - 218
     - 4.1
   * - 12
     - -12.8
     - 15.1
     - 227
     - 5.0
     - -12.5
     - 16.5
     - 173
     - 4.1
   * - 13
     - -13.4
     - 15.9
     - 206
     - 5.0
     - -13.0
     - 17.2
     - 158
     - 4.1
   * - 14
     - -14.1
     - 16.7
     - 184
     - 5.1
     - -13.7
     - 18.3
     - 139
     - 4.2
   * - 15
     - -14.7
     - 17.6
     - 163
     - 5.1
     - -14.2
     - 19.1
     - 125
     - 4.2

The fitted zero-to-pole ratio runs from 11.7 dB at code 0 to 18.6 dB at code 15 at tt (12.2 dB to 20.6 dB at ss_cold), and the DC gain at code 15 is -16.2 dB at tt and -16.5 dB at ss_cold. The CTLE's own bandwidth is lower than with the old load (5.09 GHz against 6.97 GHz at code 15 at tt, 4.17 GHz against 5.63 GHz at ss_cold), because the 3.7 kohm gate resistor raises the load's impedance from about 1 GHz. At ss_hot it runs from 3.63 GHz to 3.88 GHz over the codes, under the 4 GHz that review finding R11 budgets for a stage there, but the front end meets its bandwidth row at the trained codes (see the front-end document). The output stays between 0.851 V and 0.858 V over the codes at tt and between 0.822 V and 0.831 V at ss_cold. One half, divider included, draws 5.02 mW at code 0 to 5.68 mW at code 15 at tt, so the pair takes 10.9 mW at code 10. Each half loads the TIA with 59 fF at 1 GHz over the codes at tt (61 fF at ss_cold).

The same bench prints the divider's tap over its input with the real gates behind it. The tap's ratio at 1 MHz and its change at 2.5 GHz hardly move with the code, and code 15 is shown.

.. list-table:: ctle_ac, input divider at code 15
   :header-rows: 1

   * - Corner
     - Ratio at 1 MHz
     - Change at 2.5 GHz (dB)
     - Highest point up to 2.5 GHz (dB)
   * - tt
     - 0.439
     - +0.64
     - +0.69
   * - ss_hot
     - 0.445
     - +1.22
     - +1.22
   * - ss_cold
     - 0.447
     - +1.32
     - +1.32
   * - ff_cold
     - 0.434
     - +0.09
     - +0.20
   * - ff_hot
     - 0.439
     - -0.00
     - +0.12

The tap falls below its 1 MHz ratio between 100 MHz and 2.5 GHz at ff_hot only, and by 0.004 dB. The 3.7 kohm gate resistor raises the main inverter's Miller part a little, so the slow corners rise less at 2.5 GHz than before (+0.78 dB at tt with the old load).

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
     - 2.5
     - 1.4
     - 12.0
     - 2.67
     - 2.8
     - 9.3
   * - 1
     - 3.0
     - 1.0
     - 11.2
     - 2.60
     - 3.3
     - 8.6
   * - 2
     - 3.6
     - 0.6
     - 10.2
     - 2.53
     - 4.0
     - 7.8
   * - 3
     - 4.2
     - 0.3
     - 9.3
     - 2.46
     - 4.5
     - 7.0
   * - 4
     - 4.9
     - 0.1
     - 8.3
     - 2.38
     - 5.3
     - 6.1
   * - 5
     - 5.6
     - 0.0
     - 7.3
     - 2.31
     - 6.0
     - 5.4
   * - 6
     - 6.5
     - 0.0
     - 6.3
     - 2.24
     - 6.9
     - 4.5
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
     - 6.8
     - 6.67
     - 20.3
     - 8.9
     - 4.37
   * - 2
     - 10.1
     - 5.14
     - 19.4
     - 12.3
     - 3.10
   * - 3
     - 11.9
     - 4.33
     - 19.0
     - 13.9
     - 2.60
   * - 4
     - 13.9
     - 3.50
     - 18.6
     - 16.4
     - 2.09
   * - 5
     - 15.9
     - 2.85
     - 18.1
     - 18.3
     - 1.78
   * - 7
     - 20.7
     - 1.93
     - 17.3
     - 23.3
     - 1.28

Code 0 peaks by 1.7 dB over the chain at tt (0.2 dB at ss_cold). The outputs sit between 0.851 V and 0.853 V at tt and between 0.824 V and 0.829 V at ss_cold over the codes.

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

review_r10_ctle_zero drives the CTLE pair from the extracted TIA with the bench photodiode (c_pd), bond wire (l_bond) and rx_pad, with the DCOC loop closed in its fast setting, and loads it with a VGA stage pair. The TIA pole is one real pole fitted to the transimpedance over the same band as the zero, and the zero includes the divider. At f3444d3 the fitted TIA pole is 277 MHz at tt, 246 MHz at ss_hot, 297 MHz at ss_cold, 287 MHz at ff_cold and 242 MHz at ff_hot, with 13.3 dB, 14.3 dB, 12.7 dB, 13.0 dB and 14.4 dB of loss at 1.25 GHz (``signoff sim signoff/piro.toml review_r10_ctle_zero --corner C``).

.. list-table:: review_r10_ctle_zero (CTLE zero over the fitted TIA pole, f3444d3)
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - 0
     - 2.03
     - 1.74
     - 1.50
     - 2.68
     - 2.99
   * - 1
     - 1.93
     - 1.66
     - 1.44
     - 2.52
     - 2.82
   * - 2
     - 1.82
     - 1.57
     - 1.36
     - 2.36
     - 2.65
   * - 3
     - 1.71
     - 1.50
     - 1.29
     - 2.21
     - 2.48
   * - 4
     - 1.59
     - 1.38
     - 1.18
     - 2.06
     - 2.33
   * - 5
     - 1.49
     - 1.31
     - 1.12
     - 1.92
     - 2.17
   * - 6
     - 1.39
     - 1.22
     - 1.04
     - 1.79
     - 2.03
   * - 7
     - 1.30
     - 1.15
     - 0.98
     - 1.66
     - 1.89
   * - 8
     - 1.18
     - 1.04
     - 0.86
     - 1.53
     - 1.75
   * - 9
     - 1.09
     - 0.97
     - 0.81
     - 1.41
     - 1.62
   * - 10
     - 1.00
     - 0.89
     - 0.74
     - 1.29
     - 1.50
   * - 11
     - 0.92
     - 0.83
     - 0.69
     - 1.18
     - 1.38
   * - 12
     - 0.82
     - 0.73
     - 0.58
     - 1.07
     - 1.26
   * - 13
     - 0.74
     - 0.67
     - 0.53
     - 0.97
     - 1.15
   * - 14
     - 0.66
     - 0.60
     - 0.47
     - 0.87
     - 1.05
   * - 15
     - 0.59
     - 0.54
     - 0.42
     - 0.77
     - 0.94

The zero sweeps across the pole at every corner. It lies within 20% of the pole at codes 8 to 12 at tt, 7 to 11 at ss_hot, 4 to 9 at ss_cold, 11 to 14 at ff_cold and 13 to 15 at ff_hot, and the sweep reaches from 1.20 or more down to 0.80 or less at every corner but ff_hot, where its lowest point is 0.94 at code 15. The corners still move the ratio at one code by 2.0 to 2.2 times between ss_cold and ff_hot, while the TIA pole stays between 242 MHz and 297 MHz, so the codes on the pole move with the corner: the slow corners find them in the middle of the range and the fast ones at the top. Training at the slow corners chose CTLE 13 at ss_hot and 8 at ss_cold (afe bench at f3444d3), where the zero sits at 0.67 and 0.86 of the pole. At the fast corners the front end at the top codes now reaches 1.66 GHz (ff_hot) and 3.12 GHz (ff_cold) at VGA code 0, against 0.46 GHz and 0.54 GHz before (``frontend_codes --corner C`` at f3444d3 and 2e22e9b).

review_r11_bandwidth runs the TIA, the CTLE pair at every code and the three VGA stage pairs at code 4 into eight real slicers with their clock held high. The front-end figures follow the extracted TIA in the same runs, at f3444d3. The VGA stages hardly move with the CTLE code, at 7.4 GHz, 6.3 GHz and 5.0 GHz at tt, 5.1 to 5.3 GHz, 4.3 to 4.4 GHz and 4.0 to 4.5 GHz at ss_cold and 4.8 to 4.9 GHz, 4.1 GHz and 3.5 to 3.7 GHz at ss_hot for stages 1, 2 and 3 (the last into the slicers).

.. list-table:: review_r11_bandwidth (CTLE bandwidth into its real load, and the whole front end at VGA code 4, f3444d3)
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
     - ss_hot CTLE BW (GHz)
     - ss_hot front end (dBohm)
     - ss_hot front-end BW (GHz)
     - ss_hot peaking (dB)
   * - 0
     - 4.78
     - 84.3
     - 0.47
     - 0.9
     - 3.93
     - 88.1
     - 0.74
     - 1.1
     - 3.65
     - 87.5
     - 0.54
     - 0.9
   * - 4
     - 4.89
     - 82.6
     - 0.66
     - 0.8
     - 4.01
     - 86.4
     - 1.01
     - 0.8
     - 3.73
     - 85.9
     - 0.75
     - 0.6
   * - 7
     - 4.95
     - 81.2
     - 0.96
     - 0.6
     - 4.07
     - 85.3
     - 1.21
     - 0.5
     - 3.78
     - 84.7
     - 0.94
     - 0.4
   * - 8
     - 4.99
     - 80.6
     - 1.12
     - 0.5
     - 4.08
     - 84.3
     - 1.35
     - 1.1
     - 3.80
     - 84.0
     - 1.05
     - 0.3
   * - 10
     - 5.03
     - 79.5
     - 1.39
     - 0.3
     - 4.12
     - 83.3
     - 1.50
     - 2.0
     - 3.83
     - 83.1
     - 1.20
     - 1.0
   * - 12
     - 5.08
     - 78.2
     - 1.69
     - 1.2
     - 4.15
     - 81.9
     - 1.70
     - 3.3
     - 3.86
     - 81.8
     - 1.37
     - 2.0
   * - 13
     - 5.10
     - 77.6
     - 1.82
     - 1.7
     - 4.17
     - 81.5
     - 1.77
     - 3.7
     - 3.88
     - 81.4
     - 1.43
     - 2.4
   * - 15
     - 5.14
     - 76.3
     - 2.09
     - 2.9
     - 4.20
     - 80.3
     - 1.92
     - 4.9
     - 3.91
     - 80.3
     - 1.57
     - 3.4

With the VGA at code 4 the front end passes 1.6 GHz from CTLE code 12 up at tt and at ss_cold, and at no code at ss_hot (1.57 GHz at code 15). Before the zero was made to sweep (2e22e9b) it passed from code 12 up at tt and from code 11 up at ss_cold. Training takes VGA code 0 at every corner, where the bandwidth rows are met (see the note on the CTLE zero across the corners).

Open points
-----------

- At ff_hot the zero comes within 20% of the TIA pole at codes 13 to 15 only, and its lowest point is 0.94 of the pole, so the sweep doesn't reach down to 0.8 there. Lowering it further lowers the codes on the pole at ss_hot too, where training then takes a code with less boost and the bandwidth row loses its margin (note on the CTLE zero across the corners).
- Training now settles at a middle code at ss_cold (CTLE 8 in the afe bench), where the front end has 76.9 dBohm, about 11 dB more than at the old trained CTLE 15, so the VGA sees a larger swing there. The lane was not run at the slow corners on this CTLE.
- The CTLE's own bandwidth is 3.63 GHz to 3.88 GHz at ss_hot and 3.90 GHz to 4.17 GHz at ss_cold, under the 4 GHz that R11 budgets for each stage at the slow corners.
- The VGA stage at code 7 keeps 3.9 GHz at ss_cold, just under the 4 GHz.
- At VGA code 4 (the registers' reset code) the front end doesn't reach 1.6 GHz at ss_hot at any CTLE code (review_r11_bandwidth at f3444d3).
- The CMFB keeps the common-mode gain near unity rather than well below it, and it costs about 0.3 dB of differential gain for each stage pair.
- With the divider the CTLE's own devices carry 61% to 69% of the front end's noise power at the trained codes (noise bench at 105 C), since the divider no longer shrinks their noise against the signal.
- The CTLE pair draws 10.9 mW at code 10 at tt, and 19.7 mW at ff_hot at code 15 (ctle_ac at f3444d3, schematic).
