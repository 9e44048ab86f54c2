TIA layout
==========

The TIA block of ``blocks/tia.sp`` (signal TIA, dummy TIA and DCOC sink) is drawn by one
Magic Tcl script, ``layout/tia.tcl``. Every transistor and both feedback resistors are cells
of the SKY130 kit's own device generators. The script places them, paints the wells, ties and
wiring with plain paint commands, labels the ports and writes ``build/layout/tia.gds`` with
the ``.mag`` views beside it. At the noise sizes of the schematic (XMP 104/0.35 um and XMN
52/0.15 um in 26 fingers, RF 16.5 um) the block is 50.7 um by 22.5 um (1,140 um²).

.. image:: ../plots/tia_layout.png
   :alt: TIA layout drawn by layout/tia.tcl, from build/layout/tia.gds

The picture is drawn by ``make layout-plot`` (``layout/plot.py``) from the GDS of this revision.

Floorplan
---------

From bottom to top the block holds the vss rail with its substrate ties, the n row (XMN1 and
XMN2), a gate channel, the p row (XMP1 and XMP2) in one n-well, and the vdd rail with its
well ties. The two DCOC sinks sit below the vss rail at the right end of the rows. Right of
the rows, four metal3 risers carry ``ref``, ``out``, ``dummy_in`` and ``in`` up and down the
block, and beyond them RF1 and RF2 stand side by side. RF sets the height of the block.

Each inverter transistor is split into two units of 13 fingers. A unit of the p row sits
directly above the unit of the n row of the same half. The n unit has poly contacts at both
ends of its fingers, because the generator puts the contacts of short gates on alternate
sides, and the p unit has them only towards the channel. One metal1 strap at the left of the
column joins the lower gate contacts of the n unit, crosses the channel and ends on the gate
contacts of the p unit, with a via onto its half's gate track on the way. The strap therefore
crosses the n row's tracks but none of the p row's. The source and drain contacts of every
unit drop onto metal2 tracks that run along the row, and supplies go up and down to the rails
in metal3 at every strap.

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - metal1
     - source strips, drain landing pads, gate bars and straps, vdd and vss rails
   * - metal2
     - tracks along the rows, the channel and the sinks
   * - metal3
     - supply straps to the rails, risers, pins of ``in``, ``out`` and ``ref``
   * - metal4
     - stubs from the risers to the resistor heads

The ports are labelled in the top cell as follows.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - in
     - metal3
     - bottom end of the ``in`` riser, towards the pad
   * - out, ref
     - metal3
     - top ends of their risers, towards the CTLE
   * - dcoc_gate
     - metal1
     - bottom edge, below XMS1
   * - vdd, vss
     - metal1
     - left ends of the rails

Keeping ``in`` quiet
--------------------

The layout adds capacitance at the TIA input, where it loads the photodiode together with the
gate, and any capacitance from ``in`` to ``out`` also sits across RF and is multiplied by the
inverter's gain of about 4. The layout keeps both small in the following ways.

- The drain contacts are drawn without the generator's metal1 strip (``viadrn 0``). Each drain
  reaches its track through one contact and via of our own, so no drain metal1 runs along
  the gates. The sources keep their full metal1.
- The gate channel spaces the ``in`` track, the vss shield and the ``dummy_in`` track 0.8 um
  apart, and the vss rail stands 1.2 um from the n row's lower gate bars.
- A signal track starts at the first column of its half and ends at its riser. The risers of
  ``in`` and ``out`` are two pitches apart with ``dummy_in`` between them, and no metal4 stub of
  ``out`` crosses the ``in`` riser.
- The sinks lie next to the risers, so the sink's ``in`` track is short.

The drains without metal1 put local interconnect and one contact in series with every drain
strip. From the kit's sheet resistance of local interconnect (12.8 ohm/sq) and contact
(9.3 ohm) we estimate about 2 ohm in series with the drains of each p device and 1 ohm for
each n device. This is small beside RF and the inverter's output resistance. The extraction
is capacitance only, so no run includes it.

The extracted netlist of the run under Results has these couplings at the input.

.. list-table::
   :header-rows: 1

   * - Between
     - Capacitance
   * - ``in`` and ``out``
     - 4.0 fF
   * - ``in`` and vss
     - 15.3 fF
   * - ``in`` and vdd
     - 7.1 fF
   * - ``in`` and ``dummy_in``
     - 2.3 fF
   * - ``in`` and ``ref``
     - 1.4 fF
   * - ``in`` and ``dcoc_gate``
     - 0.3 fF
   * - ``out`` and ``ref``
     - 2.3 fF

Most of what is left lies inside the units, between the gates and their own source and drain
contacts and where the row tracks pass over the gates.

Matching
--------

The dummy must track the signal TIA, so the two halves share one array. The four columns of
units run in the order ABBA (A the signal half, B the dummy), which puts the centroid of both
halves in the middle of the array, so a linear gradient along the rows moves both alike. Both
halves are wired the same way. Because a mirrored order always puts the same half at both
ends, each row ends in a two-finger unused unit on either side, with its gate and all its
contacts on its own supply, so the outer fingers of both halves see a gate beside them. LVS
drops these units as shorted dummies. RF1 and RF2 are the same generator cell placed side by
side in the same orientation, and so are XMS1 and XMS2.

Interleaving brings the wires of the two halves close together, and a coupling from ``in`` to
``dummy_in`` puts part of the signal on the reference half. Over each row the supply track
therefore runs between the ``out`` and the ``ref`` tracks, a vss track runs between the two
gate tracks of the channel, and the two sink drains lie on either side of their vss track
(see the note on coupling between the TIA halves).

Sizes
-----

The sizes stand at the top of the script in the schematic's own terms (total width, length,
fingers), so a resize is one line for each matched pair besides the line in
``blocks/tia.sp``. The unit size (``unit_fingers``) and the unused end units
(``end_fingers``) are set there too. The script stops if the fingers don't split into an even
number of units, if the p and n rows would get a different number of units, if a finger is
narrower than 1.2 um, which leaves no room for the three tracks over it, or if no supply strap
lies over the sinks. Only the sizes above have been run through DRC and LVS with this revision
of the script.

Schematic for LVS
-----------------

LVS compares the layout with ``blocks/tia.sp`` itself. The schematic carries no wire loads, since
every bench of both configurations simulates the extracted netlist, whose wiring capacitance
is drawn rather than estimated.

How to run
----------

.. code-block:: sh

   make layout                      # build/layout/tia.gds and the .mag views
   signoff run signoff/tia.toml     # DRC, LVS, extraction, the row and the planted fault
   make layout-plot                 # doc/plots/tia_layout.png

``make layout`` needs Magic and ``$PDK_ROOT``, and ``make layout-plot`` needs the klayout module
of ``$PYTHON_EXE``. The whole sign-off run takes about 25 s on one core.

Results
-------

These come from ``signoff run signoff/tia.toml -j 1`` on the layout of this revision.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck (``sky130A_mr.drc``, front end, back end and off-grid)
     - no violation
   * - DRC, Magic's full rules
     - no violation
   * - LVS, Magic extraction and netgen
     - 8 devices and 6 ports match
   * - Extraction, capacitance only
     - 139.1 fF of wiring
   * - Planted fault ``tests/faults/tia_gate_via_missing.patch``
     - caught by LVS
   * - ``tia_channel_loss`` at tt, extracted TIA
     - -12.80 dB at 421c68f, with the CTLE's input divider as load, met (the row wants -13 dB
       to -11 dB)

Antenna and density rules are not run, and the block has no LEF yet.

For the same bench at tt we get -11.91 dB on the schematic without wire loads (``signoff sim
signoff/tia.toml channel_loss --corner tt --schematic``) and -12.10 dB on ``blocks/tia.sp``
with its estimated loads (``signoff sim signoff/piro.toml channel_loss --corner tt``). The
layout therefore costs 0.78 dB at 1.25 GHz against the bare schematic, 0.59 dB more than the
estimated wire loads. The row is judged at tt only, and the extraction holds no wire
resistance.
