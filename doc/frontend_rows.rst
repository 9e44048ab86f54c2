Front-end rows at trained codes
===============================

The transimpedance, bandwidth and input-noise rows judge the front end at the codes that the
lane would really run with, so both benches start by training. The fitting script's afe mode
(``python3 -m piro.fit afe``) and noise mode (``python3 -m piro.fit noise``) run as the command
benches ``afe`` and ``noise`` (signoff/parts/afe.toml), with every leaf block in ``cell``, and
build their decks around ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``.

How the modes measure
---------------------

Each mode first fits the real-number model at the corner's own temperature and supply and trains
it from reset with the logic and the C training code, exactly as the lane mode does
(``piro.model_mode.trained_codes``). The first bit is placed 0 ps after ck0's edge, since only the
CTLE and VGA codes, the DCOC setting and the slicer trims are used here. The front end
(top/frontend.sp) then runs behind the bench photodiode, bond wire and pad at those codes and
that DCOC setting. Its load is the samplers level (top/samplers.sp) with all eight clocks held
low, so every slicer sits in precharge, with cal low and each slicer's trim lines driven from its
trained code. The calibration switches are therefore in the signal path, as finding R5 of the
design review asks.

The DCOC loop is closed. We take the operating point the same way the model fits do: the sink
gate voltage at which the TIA output crosses its reference is found first, the whole deck is
solved once with the gate held there, and every node voltage of that solution becomes a nodeset
of the measuring deck. A loop wired as positive feedback would otherwise settle at a rail.

The afe mode runs one ac sweep from 1 MHz to 10 GHz at 40 points a decade and reads
``out_p - out_n`` per ampere of photocurrent. The midband transimpedance is its magnitude at
100 MHz, interpolated on log frequency. The bandwidth is the first frequency above 100 MHz where
the magnitude falls 3 dB below that value, so the DCOC high-pass and any peaking in between don't
count. The mode also checks that more light gives a positive ``out_p - out_n`` near 10 MHz and
fails otherwise.

The noise mode runs the same ac sweep and then ``.noise`` of ``v(out_p, out_n)`` against the
photocurrent source from 250 Hz to exactly 2.5 GHz at 40 points a decade, under
``.option sparse`` (KLU breaks ``.noise``). The noise line asks for a summary at every point, so
ngspice keeps the integrated noise of each device. The output spectrum is integrated by
``piro.afe.integrated_rms``, which takes each segment of the sweep as a power law, and the result
must agree with ngspice's own ``onoise_total`` within 2%. The input-referred noise is that rms
voltage divided by the 100 MHz transimpedance of the same deck. The per-device totals are summed
in power over blocks, and the blocks must add up to the total within 2%.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``transimpedance_dbohm``
     - ``|out_p - out_n|`` per ampere at 100 MHz (afe and noise)
   * - ``bandwidth_ghz``
     - first frequency above 100 MHz 3 dB below the 100 MHz value (afe and noise)
   * - ``peaking_db``
     - highest magnitude above 100 MHz against the 100 MHz value
   * - ``input_noise_ua``
     - rms output noise to 2.5 GHz over the midband transimpedance (noise)
   * - ``output_noise_mv_rms``
     - rms of ``out_p - out_n`` to 2.5 GHz (noise)
   * - ``noise_share_BLOCK_pct``
     - block's share of the output noise power (noise)
   * - ``ctle_code``, ``vga_code``, ``dcoc_fast``
     - codes and DCOC setting found by training
   * - ``fit_cpu_seconds``, ``cpu_seconds``, ``wall_seconds``
     - the model fit's CPU, and the whole bench's CPU and wall time
   * - ``fit_misfit_excess_pct``
     - the model fit's worst misfit against its bound over the codes of its compression and
       CTLE-polynomial fits, in points of percent, negative when clean; a misfit past its bound no
       longer stops the bench, and the goals on ``spec.afe_fit_misfit`` and
       ``spec.noise_fit_misfit`` hold this figure at or below zero (see the document on the
       model's fits)

The noise blocks are ``tia`` (the signal inverter XMP1 and XMN1), ``rf`` (XRF1), ``sink`` (the
DCOC sink XMS1), ``dummy`` (the dummy TIA with its resistor and sink copy), ``pad``, ``ctle``,
``vga``, ``cmfb``, ``dcoc`` (the DCOC amplifier), ``bias``, ``slicers`` and ``other`` (the bond
wire's resistance). The TIA's blocks are told apart by the device names of its schematic. An
extracted TIA renames its devices, which then appear together as ``tia_other``.

The input-noise row is held at 105 C (``at = {temp = 105}``), so signoff runs the noise bench
at 105 C at every corner, and the model is fitted and trained at 105 C as well. At that
temperature ss_cold and ff_cold have the same process, supply and temperature as ss_hot and
ff_hot.

Results
-------

Every figure below comes from a run of ``signoff sim signoff/piro.toml BENCH --corner CORNER``
at revision 2e22e9b, which put the compensated divider ahead of the CTLE and cut the VGA's load
steps to 0.7 unit, with the training that probes at an offset. The TIA is the extracted layout
and every other block its schematic. Codes are those trained on the model, with the tracking DCOC
setting in every run. CPU seconds are for the whole bench, model fit included, with three other
benches sharing the machine.

.. list-table:: afe
   :header-rows: 1

   * - Corner
     - CTLE / VGA
     - Transimpedance
     - Bandwidth
     - Peaking
     - CPU
   * - ss_cold (-40 C, 1.71 V)
     - 15 / 0
     - 65.6 dBohm
     - 3.30 GHz
     - 5.5 dB
     - 266 s
   * - ss_hot (105 C, 1.71 V)
     - 15 / 0
     - 67.1 dBohm
     - 2.59 GHz
     - 2.6 dB
     - 270 s

.. list-table:: noise, at 105 C
   :header-rows: 1

   * - Corner
     - CTLE / VGA
     - Input noise
     - TIA / CTLE / VGA / CMFB share
     - CPU
   * - ss_hot
     - 15 / 0
     - 1.116 uA
     - 22.1 / 64.6 / 11.2 / 2.0 %
     - 278 s
   * - tt
     - 14 / 3
     - 0.810 uA
     - 17.6 / 69.4 / 10.8 / 2.2 %
     - 260 s
   * - ff_hot
     - 11 / 1
     - 0.569 uA
     - 16.6 / 61.2 / 18.8 / 3.3 %
     - 268 s

Both slow corners now train to the top boost, and the bandwidth row is met at both with room to
spare. The transimpedance keeps 2.6 dB of margin at ss_cold and 4.1 dB at ss_hot. Before the
divider, at 432c571, training settled on CTLE 9 / VGA 4 at ss_hot, with 87.9 dBohm and 1.02 GHz,
because the compressing CTLE made a low boost with a high VGA code score best (see the note on
the equaliser's linear range).

The noise rose with the divider, since the CTLE's own devices are no longer small beside a signal
that the divider has cut by about 7 dB, and the CTLE now carries about two thirds of the noise
power. The worst corner, ss_hot at 1.116 uA, is still under the specification's 1.5 uA.

The extracted TIA names its devices by number, so the signal inverter, RF, sink and dummy all
fall into ``tia_other`` and their own shares print 0. The DCOC amplifier takes under 0.1% of the
noise power and every other block under 0.02%.

The afe bench was not run at tt, ff_cold or ff_hot, where the specification holds no afe row, and
the noise bench was not run at ss_cold or ff_cold, whose 105 C runs repeat ss_hot and ff_hot. The
benches' ``minutes`` is set to 12.
