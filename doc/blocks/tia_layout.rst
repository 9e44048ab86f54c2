TIA layout
==========

The TIA block of ``blocks/tia.sp`` (signal TIA, dummy TIA and DCOC sink) is drawn by one
Magic Tcl script, ``layout/tia.tcl``. Every transistor and both feedback resistors are cells
of the SKY130 kit's own device generators. The script places them, paints the wells, ties and
wiring with plain paint commands, labels the ports and writes ``build/layout/tia.gds`` with
the ``.mag`` views beside it. The block is 38.0 um by 18.0 um (686 um²).

.. image:: ../plots/tia_layout.png
   :alt: TIA layout drawn by layout/tia.tcl, from build/layout/tia.gds

The picture is drawn by ``make layout-plot`` (``layout/plot.py``) from the GDS of this revision.

Floorplan
---------

From bottom to top the block holds the two DCOC sinks, the vss rail with its substrate ties,
the n row (XMN1 and XMN2), a gate channel, the p row (XMP1 and XMP2) in one n-well, and the
vdd rail with its well ties. Right of the rows, four metal3 risers carry ``ref``, ``out``,
``dummy_in`` and ``in`` up and down the block, and beyond them RF1 and RF2 stand side by side.

Each inverter transistor is split into units of three fingers, four units a device. A unit of
the p row sits directly above the unit of the n row of the same half, and one metal1 strap
joins both gates and lands on that half's gate track in the channel. The source and drain
contacts of every unit drop onto metal2 tracks that run along the row. Supplies go up and
down to the rails in metal3 at every strap.

.. list-table::
   :header-rows: 1

   * - Layer
     - Use
   * - metal1
     - device contacts, gate bars and straps, vdd and vss rails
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

Matching
--------

The dummy must track the signal TIA, so the two halves share one array. The eight columns of
units run in the order ABBAABBA (A the signal half, B the dummy), which puts the centroid of
both halves in the middle of the array, so a linear gradient along the rows moves both alike.
Because a mirrored order always puts the same half at both ends, each row ends in an unused
unit on either side, with its gate and all its contacts on its own supply. LVS drops these
units as shorted dummies. RF1 and RF2 are the same generator cell placed side by side in the
same orientation, and so are XMS1 and XMS2.

Interleaving brings the wires of the two halves close together, and a coupling from ``in`` to
``dummy_in`` puts part of the signal on the reference half. Over each row the supply track
therefore runs between the ``out`` and the ``ref`` tracks, a vss track runs between the two
gate tracks of the channel, and the two sink drains lie on either side of their vss track. In
the extracted netlist of the run below, ``in`` couples to ``dummy_in`` by 3.6 fF and ``out``
to ``ref`` by 2.8 fF (see the note on coupling between the TIA halves).

Sizes
-----

The sizes stand at the top of the script in the schematic's own terms (total width, length,
fingers), so a resize is one line for each matched pair besides the line in
``blocks/tia.sp``. The script stops if the fingers don't split into an even number of units,
if the p and n rows would get a different number of units, or if a finger is narrower than
1.2 um, which leaves no room for the three tracks over it. As a check of the parametric
placement, a p device of 72/0.5 um, an n device of 30/0.18 um, 16 um resistors, sinks of
8/1.5 um in two fingers and units of two fingers also passed DRC and LVS
(``signoff run --only drc,lvs`` on a scratch copy, not kept).

Schematic for LVS
-----------------

The three wire loads of ``blocks/tia.sp`` (``cw_out``, ``cw_ref`` and ``cw_in``) are estimates
that no layout draws, and signoff's LVS refuses ideal elements. ``make layout`` therefore also
writes ``build/layout/tia.spice``, which is ``blocks/tia.sp`` without its ideal capacitors, and
``signoff/tia.toml`` takes it as the cell's schematic. Since the layout exists, every bench of
that configuration simulates the extracted netlist, whose wiring capacitance takes the place
of the estimates. Note that a ``--schematic`` run of ``signoff/tia.toml`` has no wire loads at
all.

How to run
----------

.. code-block:: sh

   make layout                      # build/layout/tia.gds, .mag views and tia.spice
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
     - 128.9 fF of wiring
   * - Planted fault ``tests/faults/tia_gate_via_missing.patch``
     - caught by LVS
   * - ``tia_channel_loss`` at tt, extracted TIA
     - -8.13 dB, missed (the row wants -13 dB to -11 dB)

Antenna and density rules are not run, and the block has no LEF yet.

The row misses because the TIA is not yet sized for the 12 dB of the plan (see the note on the
TIA input pole), not because of the layout. The layout adds input capacitance and so moves the
figure towards the row. For the same bench at tt we get -6.51 dB on the schematic without wire
loads (``signoff sim signoff/tia.toml channel_loss --corner tt --schematic``) and -6.92 dB on
``blocks/tia.sp`` with its estimated loads (``signoff sim signoff/piro.toml channel_loss
--corner tt``).
