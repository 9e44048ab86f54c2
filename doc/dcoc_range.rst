DCOC range
==========

The DCOC loop takes the average photocurrent out of the TIA input through one NMOS sink,
sky130_fd_pr__nfet_01v8 of 4 um by 1 um in the drawn TIA (``XMS1`` in blocks/tia.sp). The DCOC
amplifier (blocks/dcoc_amp.sp) drives its gate from the integrating capacitor, and its limit
comparator holds two replicas of the sink, 0.42 um by 1 um, against 1.05 uA and 26 uA from the bias
diode (until e610bf6 the replicas were 4 um long, against 0.25 uA and 4 uA). ``limit`` rises when a replica shows the sink near either end of its range, and the logic
latches it as the DCOC bit of ``err_flags``. The plan asks that sink and flag cover 20 to 200 uA of
average photocurrent at every corner with margin (its budget for DC offset cancellation). The
model takes the flag's two trip points as ``dcoc_range_ua`` and clamps its sink there.

The range is measured outside CI by ``make dcoc-range``. At each of the five locked corners it runs
the bench ``dcoc_range`` of review/dcoc_range.toml, the fitting script's dcoc mode
(``python3 -m piro.fit dcoc``), at two points:

.. list-table::
   :header-rows: 1

   * - Point
     - Average
     - Peak to peak
     - Command
   * - low end
     - 20 uA
     - 40 uA
     - ``signoff sim review/dcoc_range.toml dcoc_range --corner C --at iph_avg=20e-6 --at iph_pp=40e-6``
   * - high end
     - 200 uA
     - 100 uA
     - ``signoff sim review/dcoc_range.toml dcoc_range --corner C --at iph_avg=200e-6 --at iph_pp=100e-6``

A swing of 100 uA peak to peak needs at least 50 uA of average, or the photocurrent would go
negative, and the fitting script refuses it. The low end therefore runs at 40 uA peak to peak, the
largest swing that stays at or above zero.

How the mode measures
---------------------

The dcoc mode fits the model once, at the corner's own temperature and supply and at the point's
photocurrent, as the model bench does (``piro.fits.fit_point``). The real logic and the C training
code then bring the lane up from reset on that fit (``piro_sim +mode=train``), and the mode stops
there, without the four drift fits and the soak of the model bench. The simulator's train mode
prints the model's own ``limit`` and sink current at the end beside the logic's ``err_flags``.

The front end (top/frontend.sp with the extracted TIA and the other blocks' schematics) then
gets three operating points at the CTLE and VGA codes that the logic ended with: the point's
average in the fast setting and in the tracking setting, and 400 uA in the fast setting, which
shows how far the loop can pull the sink before its gate reaches the top of its range. The DCOC
loop is closed, and the nodesets come from the balance that the model fits use. The extracted TIA
renames its devices, so the sink current is read from a schematic copy of ``XMS1`` (its line in
blocks/tia.sp) whose gate and drain follow the real sink's through two voltage sources. The
extraction adds capacitance only, so the copy carries the sink's own DC current. A sink counts as
inside its range when it carries the average to within 5% with ``limit`` low.

A run takes 99 to 142 CPU s, of which the fit takes 92 to 135 s and the operating points 3 to
6 s, against about 25 CPU minutes a corner for the whole model bench. The ten runs of each set
below took 1,114 CPU s (c085426) and 1,117 CPU s (9401015) in all, one at a time on two cores,
since the fit runs two decks at once.

Results
-------

Every figure of this section comes from ``make dcoc-range`` at 9401015, whose limit comparator
has replicas at the sink's length against 1.05 uA and 26 uA (see the description of the DCOC
amplifier), one run per corner and point. The fitting code, logic and model are those of
c085426, and every circuit but the comparator is that of 40fe11a. As before, the trip points are
bisected on the front end's transistors inside the fit (fast setting, extracted TIA), and
training, the logic's flag and the model's sink come from the model.

.. list-table:: Model: the fitted range and bring-up at each point (9401015)
   :header-rows: 1

   * - Corner
     - ``dcoc_range_ua``
     - 20 uA: trained, time, DCOC flag, model sink
     - 200 uA: trained, time, DCOC flag, model sink
   * - tt
     - 9.57 to 256.9 uA
     - yes, 200.7 us, low, 20.0 uA
     - yes, 199.7 us, low, 199.1 uA
   * - ss_hot
     - 10.66 to 287.9 uA
     - yes, 198.7 us, low, 19.8 uA
     - yes, 198.7 us, low, 197.5 uA
   * - ss_cold
     - 11.21 to 269.8 uA
     - yes, 214.7 us, low, 19.1 uA
     - yes, 197.7 us, low, 193.5 uA
   * - ff_cold
     - 8.48 to 244.0 uA
     - yes, 78.9 us, low, 20.2 uA
     - yes, 197.7 us, low, 200.3 uA
   * - ff_hot
     - 7.93 to 236.3 uA
     - yes, 78.9 us, low, 20.1 uA
     - yes, 198.7 us, low, 200.4 uA

.. list-table:: Extracted TIA: the sink at the front end's operating point (fast / tracking setting, 9401015)
   :header-rows: 1

   * - Corner
     - 20 uA: sink, ``limit``
     - 200 uA: sink, ``limit``
     - Sink with 400 uA in (gate)
   * - tt
     - 19.77 / 20.64 uA, low / low
     - 198.6 / 199.4 uA, low / low
     - 397.4 uA (1.62 V)
   * - ss_hot
     - 19.72 / 21.03 uA, low / low
     - 198.4 / 199.3 uA, low / low
     - 332.2 uA (1.68 V)
   * - ss_cold
     - 19.39 / 19.96 uA, low / low
     - 198.5 / 198.7 uA, low / low
     - 397.9 uA (1.51 V)
   * - ff_cold
     - 19.90 / 20.23 uA, low / low
     - 199.0 / 199.5 uA, low / low
     - 399.5 uA (1.46 V)
   * - ff_hot
     - 20.04 / 20.37 uA, low / low
     - 199.2 / 200.0 uA, low / low
     - 397.7 uA (1.76 V)

The flag is now low at both ends at every corner and in both settings, and the model trains at
both ends at every corner with its sink within 3.5% of the average. The fitted range runs from 7.93 to
11.21 uA at the bottom and from 236.3 to 287.9 uA at the top, so 20 uA sits at least 1.78 times
above the low trip (ss_cold) and the high trip at least 18% above 200 uA (ff_hot). The mismatch
sweep of the sink (below) puts the low trip at most at 14.0 uA at ss_cold and the high trip at
least at 223.9 uA at ff_hot, and at most at 291.4 uA at ss_hot, 41 uA below what the loop can
pull the sink to there. The range of 20 to 200 uA is therefore met at every corner with margin,
on the model and on the extracted TIA.

The sink's figures at 20 uA are those of c085426 to the printed digits, so the change of the
comparator moved nothing of the loop. On the model, ss_cold at 20 uA now ends with its sink at
19.1 uA and trained 1 us later (214.7 us against 213.7 us), because its sink is no longer held
at the old low trip of 19.96 uA. At 200 uA training now succeeds, so the codes differ from
those of c085426, and the transistor sink carries the average to within 1%. The last column
comes from the 20 uA runs, and the 200 uA runs agree within 5 uA. The only point outside the
5% rule is again ss_hot at 20 uA in the tracking setting, where the sink
carries 21.03 uA with the flag low. That is the loop's static error (10 mV across RF), not the
flag, and it is unchanged.

The two low-end runs at the fast corners still train to CTLE 8 with VGA 4 (ff_cold) and
6 (ff_hot), as with the comparator of 40fe11a (see below). The fast corners' runs at 200 uA
trained to CTLE 11 with VGA 0 (ff_cold) and 1 (ff_hot), and tt, ss_hot and ss_cold to CTLE 14
or 15 at VGA 0.

With the comparator of 40fe11a
------------------------------

Every figure of this section comes from ``make dcoc-range`` with the fitting code of c085426
(the logic, model and circuits of 40fe11a), one run per corner and point. The flag's trip points are bisected
on the front end's transistors inside the fit (fast setting, extracted TIA). Training, the logic's
flag and the model's sink come from the model.

.. list-table:: Model: the fitted range and bring-up at each point
   :header-rows: 1

   * - Corner
     - ``dcoc_range_ua``
     - 20 uA: trained, time, DCOC flag, model sink
     - 200 uA: trained, time, DCOC flag, model sink
   * - tt
     - 15.59 to 156.4 uA
     - yes, 200.7 us, low, 20.0 uA
     - no (checker sync failed at 38.6 us), raised, 156.4 uA
   * - ss_hot
     - 14.49 to 169.3 uA
     - yes, 198.7 us, low, 19.8 uA
     - no (checker sync failed at 38.6 us), raised, 169.3 uA
   * - ss_cold
     - 19.96 to 174.4 uA
     - yes, 213.7 us, raised, 20.0 uA
     - yes, 101.9 us, raised, 174.4 uA
   * - ff_cold
     - 15.04 to 146.1 uA
     - yes, 78.9 us, low, 20.2 uA
     - no (CDR lock time-out at 66.2 us), raised, 146.1 uA
   * - ff_hot
     - 12.85 to 146.1 uA
     - yes, 78.9 us, low, 20.1 uA
     - no (CDR lock time-out at 66.2 us), raised, 146.1 uA

.. list-table:: Extracted TIA: the sink at the front end's operating point (fast / tracking setting)
   :header-rows: 1

   * - Corner
     - 20 uA: sink, ``limit``
     - 200 uA: sink, ``limit``
     - Sink with 400 uA in (gate)
   * - tt
     - 19.77 / 20.64 uA, low / low
     - 199.4 / 199.7 uA, raised / raised
     - 397.4 uA (1.62 V)
   * - ss_hot
     - 19.72 / 21.03 uA, low / low
     - 199.4 / 199.8 uA, raised / raised
     - 332.2 uA (1.68 V)
   * - ss_cold
     - 19.39 / 19.96 uA, raised / low
     - 198.1 / 198.4 uA, raised / raised
     - 397.9 uA (1.51 V)
   * - ff_cold
     - 19.90 / 20.23 uA, low / low
     - 199.2 / 199.6 uA, raised / raised
     - 399.5 uA (1.46 V)
   * - ff_hot
     - 20.04 / 20.37 uA, low / low
     - 199.3 / 200.0 uA, raised / raised
     - 397.7 uA (1.76 V)

The sink itself carries the average at both ends at every corner, and the loop can pull it to
332 uA at ss_hot and to about 400 uA elsewhere. The last column comes from the 20 uA runs. The
200 uA runs, at other codes, agree within 5 uA, except at ss_hot (343.7 uA), where the gate sits
near the 1.71 V rail. What limits the range is the flag. In the fits above it rises at 146.1 to
174.4 uA at the top and at 12.85 to 19.96 uA at the bottom, so at 200 uA it is raised at every
corner, and at 20 uA it is raised at ss_cold in the fast setting. By the 5% rule every sink is inside its range at 20 uA except ss_cold in the fast setting (the flag) and
ss_hot in the tracking setting, where the sink carries 21.03 uA with the flag low. That 1.03 uA is
the loop's static error: the loop nulls the VGA output, not the TIA input, so the chain's and the
amplifier's offsets leave a little current in RF (10 mV across the TIA).

The model is harsher than the transistors at the top, because it clamps its sink at the flag's
trip point. At 200 uA it then leaves 26 to 54 uA of the average as an offset at the TIA, and the
lane fails bring-up at four corners: at tt and ss_hot the checker never syncs, and at both fast
corners the CDR does not lock. At ss_cold, with 25.6 uA left over, training still finds spans of
four steps at CTLE 13 to 15 and ends trained with the DCOC flag set.

Two runs at the low end trained oddly for reasons unrelated to the DCOC. At ff_cold and ff_hot with
40 uA peak to peak, no CTLE code has an open span at VGA 0 with the probe 20 mV off zero, the floor
then lifts the VGA code to 4 (ff_cold) and 6 (ff_hot), and training ends at CTLE 8, the register's
reset value, after 78.9 us (training traces of ``piro_sim +trace`` on the two fits). The lane's swing is then below the 50 uA stretch point of the
specification.

The sink's gate sweep
---------------------

``make dcoc-sink`` runs the deck review/dcoc_sink.sp at each corner. A copy of the sink, with its
drain held at the TIA's idle input voltage (the dummy's output), is swept by its gate from 0 to
vdd, with the DCOC amplifier's comparator on the same gate. Beside it sit the comparator of
40fe11a and two copies of the built one with 25 uA and 27 uA at the top, from which the top
reference was chosen (description of the DCOC amplifier). It runs on the schematics of the DCOC
amplifier and the bias block and the extracted TIA, and at 9401015 took 10 to 32 CPU s a corner,
85 CPU s in all.

.. list-table:: Sink current at the flag's trip points, sink gate swept (9401015)
   :header-rows: 1

   * - Corner
     - Built, low / high
     - 40fe11a, low / high
     - High with 25 / 27 uA
     - Sink at gate = vdd
     - Gate for 200 / 250 uA
   * - tt
     - 9.8 / 257.4 uA
     - 15.2 / 157.0 uA
     - 247.5 / 267.4 uA
     - 507 uA
     - 1.27 / 1.36 V
   * - ss_hot
     - 10.5 / 282.9 uA
     - 14.3 / 167.6 uA
     - 270.1 / 293.5 uA
     - 340 uA
     - 1.37 / 1.50 V
   * - ss_cold
     - 11.0 / 269.1 uA
     - 19.4 / 173.2 uA
     - 257.4 / 277.7 uA
     - 545 uA
     - 1.23 / 1.30 V
   * - ff_cold
     - 8.6 / 243.2 uA
     - 14.8 / 145.8 uA
     - 234.6 / 253.0 uA
     - 748 uA
     - 1.18 / 1.25 V
   * - ff_hot
     - 8.3 / 236.2 uA
     - 13.3 / 144.3 uA
     - 227.5 / 245.9 uA
     - 454 uA
     - 1.32 / 1.43 V

The gate is stepped by 1 mV, which resolves the top trip to about 1 uA. The comparator of 40fe11a
gives the figures of the deck of 2b74032 (below) within 0.1 uA.

.. list-table:: Trip points under mismatch, 20 samples (``signoff sim review/dcoc_range.toml dcoc_sink --corner C --samples 20`` at 9401015)
   :header-rows: 1

   * - Corner
     - Built, low
     - Built, high (mean, sigma)
     - 40fe11a, low / high
     - CPU
   * - ff_hot
     - 6.4 to 10.2 uA
     - 223.9 to 244.3 uA (235.6, 6.0)
     - 12.5 to 15.2 / 137.2 to 152.1 uA
     - 250 s
   * - ss_hot
     - 8.3 to 12.7 uA
     - 268.7 to 291.4 uA (282.3, 7.4)
     - 13.5 to 16.2 / 159.8 to 176.2 uA
     - 303 s
   * - ss_cold
     - 8.1 to 14.0 uA (mean 10.5, sigma 1.5)
     - 252.4 to 281.6 uA (268.4, 8.6)
     - 18.1 to 22.4 / 162.3 to 185.0 uA
     - 170 s

Under mismatch the built comparator keeps its low trip at most at 14.0 uA (ss_cold) and its
high trip between 223.9 uA (ff_hot) and 291.4 uA (ss_hot), inside 200 uA and the 332 uA that
the loop can pull the sink to at ss_hot. The built trip points agree with the fit's bisection
above within 0.4 uA at the bottom and 5.0 uA at the top (ss_hot, 287.9 uA in the fit against
282.9 uA here). The bisection's last step at the top is 2.6 uA, and the rest is probably the
sink's drain voltage, which the sweep holds at the dummy's output while near the top of its gate
range the sink leaves saturation and the loop settles the TIA input a little elsewhere.

Before the comparator was changed, the same deck at 2b74032 carried the comparator of 40fe11a
and the one proposed in the note on the DCOC limit flag's range (25 uA at the top) and gave:

.. list-table:: Sink current at the flag's trip points, sink gate swept (deck of 2b74032)
   :header-rows: 1

   * - Corner
     - 40fe11a, low / high
     - Proposed (25 uA), low / high
     - Sink at gate = vdd
     - Gate for 200 / 250 uA
   * - tt
     - 15.2 / 157.0 uA
     - 9.8 / 247.5 uA
     - 507 uA
     - 1.27 / 1.36 V
   * - ss_hot
     - 14.3 / 167.6 uA
     - 10.5 / 271.3 uA
     - 340 uA
     - 1.37 / 1.50 V
   * - ss_cold
     - 19.4 / 173.3 uA
     - 11.0 / 258.9 uA
     - 545 uA
     - 1.23 / 1.30 V
   * - ff_cold
     - 14.7 / 145.7 uA
     - 8.6 / 234.0 uA
     - 748 uA
     - 1.18 / 1.25 V
   * - ff_hot
     - 13.3 / 144.3 uA
     - 8.3 / 227.0 uA
     - 454 uA
     - 1.32 / 1.43 V

With 20 mismatch samples on that deck (``signoff sim review/dcoc_range.toml dcoc_sink --corner C
--samples 20``, 262 CPU s at ff_hot and 180 CPU s at ss_cold), the low trip of 40fe11a at ss_cold
spread from 16.3 to 22.6 uA, past 20 uA, and the proposed high trip at ff_hot from 213.2 to
243.8 uA (sigma 8.4 uA). The proposed low trip at ss_cold stayed at 9.4 to 14.8 uA. The trip
points of 40fe11a agree with the fit's bisection of c085426 within 0.6 uA at the bottom and
1.8 uA at the top.
