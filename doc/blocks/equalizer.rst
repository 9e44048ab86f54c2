Equalizer: CTLE, VGA stage and CMFB
===================================

The equalizer takes the two TIA outputs (the signal half and the reference half) and hands the slicers a difference with the TIA input pole cancelled and about 12 dB of extra gain. Each half has one CTLE half and three VGA stages, and a CMFB sits across every VGA stage pair. Every block is a single inverting stage, so the chain from the TIA input to the slicers inverts five times.

Every amplifier inverter of the chain is the same low-Vt pair: sky130_fd_pr__nfet_01v8_lvt at L = 0.15 um and sky130_fd_pr__pfet_01v8_lvt at L = 0.35 um, with Wp/Wn = 2. We call one nfet of 1 um with its 2 um pfet a unit. The TIA uses the same pair, so the chain is DC-coupled and every node idles at the trip point, 0.850 V at tt and 0.830 V at ss_cold for the 2 um fingers used here. The standard-Vt pair was tried first and can't reach 4 GHz at ss_cold (see the note on the chain flavour). The kit bins the low-Vt models by finger width, so the blocks keep 2 um n fingers and 4 um p fingers, and every bench takes its trip point from a single-finger inverter of that size.

CTLE
----

One ``ctle`` instance is one half. Both inverters of the CTLE take their gate from a divider tap, not from the TIA output itself. The main inverter (12 units) drives the output. A copy inverter (8 units, with an equal diode-connected inverter as its load) repeats the tap at unity gain and drives a 100 ohm res_high_po into the node ``lp``. That node is loaded by the gates of the tuned gm branch and by four MIM steps. The gm branch inverts ``lp`` back onto the output, so it subtracts a low-pass copy of the input from the main path. At DC the two nearly cancel, and above the low-pass pole only the main inverter is left, which gives a zero B times below the low-pass pole, with B = gm_main / (gm_main - gm_lowpass).

The code sets B. Each code bit enables a binary step of the gm branch (0.51 unit for bit 0) and at the same time disconnects a MIM step, so the low-pass pole rises with the boost and the zero stays near the TIA input pole, about 280 MHz at tt. The MIM steps are 60 fF, 129 fF, 305 fF and 645 fF for bits 0 to 3. They are not binary, because the zero is B times the time constant and B grows faster than linearly with the code, so each size was set in simulation against review_r10_ctle_zero at tt and ss_cold. The base of the gm branch (6.4 units) and every step sit behind source switches of the same proportions, always on for the base, so the gm ratio holds over the corners. The low-pass time constant is the copy inverter's source resistance (about 200 ohm at tt) and a 160 ohm resistor, against the gates and the MIM, so the zero follows the inverter speed as well as the resistor and capacitor corners. The output load is an active inductor of 5 units whose gate is fed through 2.4 kohm, which adds a little peaking above 3 GHz.

For example, at code 10 and tt the CTLE, divider included, has -13.8 dB at DC, the zero at 251 MHz and a peak of +0.4 dB, so the boost from DC to the peak is 14.1 dB and the fitted zero-to-pole ratio is 14.3 dB.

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

All figures come from the schematic, with the TIA sized for noise and the MIM steps above. The CTLE's and the VGA's figures are from revision 2e22e9b, which put the divider in and cut the VGA's load steps, and the ctle_ac bench was also run at ss_hot and ff_hot for the divider. The cmfb_hold table is older and was not rerun. Each bench was run at tt and at ss_cold with ``signoff sim signoff/piro.toml BENCH --corner tt`` and ``--corner ss_cold``, where BENCH is the name in the table heading.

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
     - -6.3
     - 8.1
     - 334
     - 5.37
     - -5.3
     - 8.4
     - 259
     - 4.45
   * - 2
     - -7.2
     - 9.0
     - 306
     - 5.42
     - -6.2
     - 9.3
     - 236
     - 4.50
   * - 4
     - -8.5
     - 10.1
     - 284
     - 5.50
     - -7.5
     - 10.6
     - 210
     - 4.54
   * - 6
     - -9.7
     - 11.2
     - 264
     - 5.56
     - -8.7
     - 11.8
     - 193
     - 4.60
   * - 8
     - -11.4
     - 12.6
     - 262
     - 5.67
     - -10.7
     - 13.7
     - 177
     - 4.65
   * - 10
     - -13.1
     - 14.1
     - 251
     - 5.78
     - -12.5
     - 15.4
     - 165
     - 4.74
   * - 12
     - -15.6
     - 16.2
     - 258
     - 6.04
     - -15.7
     - 18.2
     - 153
     - 4.91
   * - 13
     - -17.0
     - 17.3
     - 257
     - 6.20
     - -17.1
     - 19.3
     - 152
     - 5.04
   * - 14
     - -18.6
     - 18.5
     - 263
     - 6.50
     - -19.2
     - 21.2
     - 147
     - 5.26
   * - 15
     - -20.4
     - 19.9
     - 268
     - 6.97
     - -21.3
     - 22.8
     - 148
     - 5.63

The fitted zero-to-pole ratio runs from 7.3 dB at code 0 to 24.3 dB at code 14 at tt (8.2 dB to 32.0 dB at code 15 at ss_cold). The output stays between 0.851 V and 0.857 V over the codes at tt and between 0.822 V and 0.830 V at ss_cold. One half, divider included, draws 5.02 mW at code 0 to 5.83 mW at code 15 at tt, so the pair takes 11.1 mW at code 10. Each half loads the TIA with 58 fF to 59 fF at 1 GHz over the codes at tt (60 fF to 61 fF at ss_cold).

The same bench prints the divider's tap over its input with the real gates behind it. The tap's ratio at 1 MHz and its change at 2.5 GHz hardly move with the code, and code 15 is shown.

.. list-table:: ctle_ac, input divider at code 15
   :header-rows: 1

   * - Corner
     - Ratio at 1 MHz
     - Change at 2.5 GHz (dB)
     - Highest point up to 2.5 GHz (dB)
   * - tt
     - 0.439
     - +0.78
     - +0.82
   * - ss_hot
     - 0.445
     - +1.29
     - +1.31
   * - ss_cold
     - 0.447
     - +1.42
     - +1.44
   * - ff_hot
     - 0.439
     - +0.13
     - +0.18

At no corner does the tap fall below its 1 MHz ratio between 100 MHz and 2.5 GHz.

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

review_r10_ctle_zero drives the CTLE pair from the extracted TIA with the bench photodiode (c_pd), bond wire (l_bond) and rx_pad, with the DCOC loop closed in its fast setting, and loads it with a VGA stage pair. The TIA pole is one real pole fitted to the transimpedance over the same band as the zero, and the zero includes the divider. At 2e22e9b the fitted TIA pole is 277 MHz at tt, 246 MHz at ss_hot, 297 MHz at ss_cold and 242 MHz at ff_hot, with 13.3 dB, 14.3 dB, 12.8 dB and 14.4 dB of loss at 1.25 GHz. The pole sits lower than before the divider (306 MHz at tt), because each CTLE half now loads the TIA with about 58 fF instead of 117 fF and the TIA's loop peaks less.

.. list-table:: review_r10_ctle_zero (CTLE zero over the fitted TIA pole)
   :header-rows: 1

   * - Code
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
   * - 0
     - 1.20
     - 1.10
     - 0.88
     - 1.67
   * - 3
     - 1.06
     - 0.96
     - 0.77
     - 1.50
   * - 4
     - 1.02
     - 0.90
     - 0.71
     - 1.51
   * - 7
     - 0.92
     - 0.79
     - 0.63
     - 1.41
   * - 8
     - 0.95
     - 0.77
     - 0.60
     - 1.54
   * - 10
     - 0.91
     - 0.73
     - 0.56
     - 1.53
   * - 11
     - 0.88
     - 0.71
     - 0.55
     - 1.52
   * - 13
     - 0.92
     - 0.72
     - 0.51
     - 1.74
   * - 14
     - 0.94
     - 0.72
     - 0.50
     - 1.86
   * - 15
     - 0.95
     - 0.75
     - 0.50
     - 1.96

The goal of 20% holds at codes 1 to 15 at tt (0.88 to 1.20, with code 0 just over at 1.20), at codes 0 to 6 at ss_hot (0.71 to 1.10) and at codes 0 and 1 at ss_cold (0.50 to 0.88), and at no code at ff_hot (1.41 to 1.96). The TIA pole stays between 242 MHz and 297 MHz over these corners, while the zero follows the copy inverter's speed, the resistor and MIM corners and the gm ratio B, so it runs from 148 MHz (ss_cold, code 15) to 465 MHz (ff_hot, code 15). We kept tt centred. Below the pole the zero adds peaking but no loss of bandwidth (5.5 dB of peaking at ss_cold at the trained codes, afe bench). Above it, at ff_hot, the front end keeps only 0.42 GHz to 0.68 GHz over the CTLE codes at VGA code 0 (``frontend_codes --corner ff_hot`` at 2e22e9b), which the lane at ff_hot still carries (see the note on the equaliser's linear range).

review_r11_bandwidth runs the TIA, the CTLE pair at every code and the three VGA stage pairs at code 4 into eight real slicers with their clock held high. The front-end figures follow the extracted TIA in the same runs, at 2e22e9b. The VGA stages hardly move with the CTLE code, at 7.4 GHz, 6.3 GHz and 5.0 GHz at tt and 5.2 to 5.3 GHz, 4.3 to 4.4 GHz and 4.0 to 4.5 GHz at ss_cold for stages 1, 2 and 3 (the last into the slicers). They are slower than before the divider because the load steps at code 4 are smaller, so each stage has more gain.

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
     - 5.42
     - 84.7
     - 0.62
     - 0.6
     - 4.48
     - 88.9
     - 0.75
     - 0.8
   * - 4
     - 5.54
     - 82.5
     - 0.81
     - 0.3
     - 4.57
     - 86.7
     - 0.96
     - 1.5
   * - 7
     - 5.63
     - 80.7
     - 1.02
     - 0.4
     - 4.66
     - 85.1
     - 1.14
     - 2.2
   * - 8
     - 5.71
     - 79.6
     - 1.13
     - 0.3
     - 4.68
     - 83.5
     - 1.29
     - 2.6
   * - 10
     - 5.82
     - 77.9
     - 1.39
     - 0.6
     - 4.77
     - 81.8
     - 1.50
     - 3.2
   * - 12
     - 6.07
     - 75.4
     - 1.78
     - 0.5
     - 4.93
     - 78.6
     - 1.87
     - 4.0
   * - 13
     - 6.22
     - 74.0
     - 2.01
     - 0.6
     - 5.05
     - 77.3
     - 2.03
     - 4.2
   * - 15
     - 6.94
     - 70.6
     - 2.57
     - 0.6
     - 5.62
     - 73.1
     - 2.50
     - 4.8

With the VGA at code 4 the front end passes 1.6 GHz from CTLE code 12 up at tt and from code 11 up at ss_cold. The ss_hot figures of this bench date from before the divider and were not rerun.

Open points
-----------

- The CTLE zero falls toward ss_cold and rises toward ff_hot while the TIA pole hardly moves, so R10 is met only at codes 0 and 1 at ss_cold and at no code at ff_hot. The top codes also boost more at cold (22.8 dB against 19.9 dB from DC to the peak at code 15, ctle_ac).
- The front end peaks by 5.5 dB at ss_cold at the trained CTLE 15 / VGA 0 (afe bench at 2e22e9b).
- The boost from DC to the peak tops out at 19.9 dB at tt (22.8 dB at ss_cold), and 24 dB is reached only as a fitted zero-to-pole ratio.
- The VGA stage at code 7 keeps 3.9 GHz at ss_cold, just under the 4 GHz.
- The CMFB keeps the common-mode gain near unity rather than well below it, and it costs about 0.3 dB of differential gain for each stage pair.
- With the divider the CTLE's own devices carry 61% to 69% of the front end's noise power at the trained codes (noise bench at 105 C), since the divider no longer shrinks their noise against the signal.
- The CTLE pair draws 11.1 mW at code 10 at tt, and 20.2 mW at ff_hot at code 15 (ctle_ac, schematic).
