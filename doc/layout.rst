..
   ----------------------------------------------------------------------------
   layout.rst   tiles of the on/off monitor as drawn
   ----------------------------------------------------------------------------

============================
Layout of the on/off monitor
============================

1 Tiles
=======

The monitor is laid out as tiles, one for each subcircuit of the generated netlist ``designs/onoff_monitor/onoff_monitor.spice``. Magic draws each tile from that netlist, and signoff checks it on its own with the kit's DRC deck, LVS against the subcircuit and Magic's extraction. The tiles join in the level above. Only ``hyst_mirror`` is drawn so far. The reference, ref_ok, divider, comparator and output_stage tiles are not yet drawn.

The figures of this document come from the runs in the following table. Each figure names its run.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Gives
   * - L1
     - ``make layout`` (``tool/layout/mirror_tile.tcl`` in Magic)
     - ``build/gds/hyst_mirror.gds``, sha256 f4caf188…, from the committed netlist, sha256 186eb1f2…
   * - S1
     - ``signoff run signoff/onoff_monitor.toml --only drawn``
     - DRC, LVS and pex pass on the L1 GDS, figures ``hyst_mirror.area_um2`` and ``hyst_mirror.wiring_fF``
   * - S2
     - ``signoff extract signoff/onoff_monitor.toml hyst_mirror``
     - ``build/extracted/hyst_mirror.spice``, flat, with the schematic's net names
   * - W1
     - ``tclsh tool/atalaia wiring build/extracted/hyst_mirror.spice D1 D2 VDC``
     - wiring capacitance of each port net of the S2 netlist
   * - A1
     - ngspice AC run at 1 MHz of the R and C lines of the S2 netlist, each port driven in turn with the others held at 0 V, as ``ac_capacitance`` of ``tests/wiring.test`` does
     - the capacitances of W1, measured by ngspice
   * - P1
     - ``make pictures`` (``tool/layout/picture.py`` in KLayout's Python)
     - ``doc/layout/hyst_mirror.png`` from the L1 GDS

``tool/atalaia wiring`` reads the capacitors of an extracted netlist. Nodes joined by a wire resistor count as one net, so a net split by a resistance extraction is summed whole. The part to VSS is the capacitance to node 0 and to nets wired to it, such as the substrate that signoff ties to node 0 in a tile without a VSS port. The 1e15 Ohm resistors that signoff hangs on floating metal are not wires, so floating metal counts as another net. ``tests/wiring.test`` holds the tool against hand sums and against an ngspice AC run on ``tests/cases/wiring_latch.spice``.

The pictures show the wells, active area, poly, Metal1 to Metal3, MIM and TopMetal1, with a legend of the layers that the tile uses below it. Port labels are printed in black at their place.

2 hyst_mirror
=============

2.1 Floorplan
-------------

``hyst_mirror`` is the B-ratio PMOS load of the comparator's latch. It is an array of equal ``sg13_hv_pmos`` units of W = 1 um and L = 1 um in one n-well, inside an n-tap guard ring. The units are placed in point-symmetric pairs from the centre outwards, so that the eight-unit devices have their centroids on the array centre. Sources and drains are strapped to Metal2 tracks below each row, gates to tracks above it, and each net runs up a Metal3 rail at the right edge, where the ports are labelled.

.. figure:: layout/hyst_mirror.png
   :width: 100 %

   ``hyst_mirror`` as drawn in run L1, pictured by ``tool/layout/picture.py`` (run P1).

The ports are given in the following table, with the comparator nets that they join.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Port
     - Comparator net
     - Role
   * - D1
     - OFF
     - drain of the OFF side, gate of the diode unit XM4 and of the eight XM5 units
   * - D2
     - ON
     - drain of the ON side, gate of the diode unit XM7 and of the eight XM6 units
   * - VDC
     - VDC
     - sources, n-well and guard ring

2.2 Units and area
------------------

The units of the tile are counted in the following table from the S2 netlist, whose device groups equal those of ``tool/atalaia units`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Device
     - Drain
     - Gate
     - Units
   * - XM4 (diode)
     - D1
     - D1
     - 1
   * - XM5
     - D2
     - D1
     - 8
   * - XM6
     - D1
     - D2
     - 8
   * - XM7 (diode)
     - D2
     - D2
     - 1
   * - dummy
     - VDC
     - VDC
     - 12

The 30 places form three rows of ten. The area figures follow.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Run
   * - Outline
     - 30.69 um × 17.59 um
     - L1
   * - Area (``hyst_mirror.area_um2``)
     - 539.84 um²
     - S1
   * - Gate area of the 18 active units
     - 18 um²
     - S2

2.3 Wiring capacitance
----------------------

The wiring capacitance of each port net is given in the following table, from run W1 on the netlist of run S2 (Magic, ``parasitics = "c"``). The part to VSS is to the substrate, which the tile leaves untied and the monitor ties to VSS. Run A1 gave every figure of the table to within 1 aF.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 16 14 14 16

   * - Net
     - Total
     - To VSS
     - To other nets
     - To D1
     - To D2
     - To VDC
   * - D1
     - 25.15 fF
     - 0.61 fF
     - 24.54 fF
     -
     - 14.32 fF
     - 10.22 fF
   * - D2
     - 35.29 fF
     - 0.11 fF
     - 35.18 fF
     - 14.32 fF
     -
     - 20.86 fF
   * - VDC
     - 31.73 fF
     - 0.65 fF
     - 31.08 fF
     - 10.22 fF
     - 20.86 fF
     -

The tile holds 46.77 fF of wiring capacitance in all (``hyst_mirror.wiring_fF``, run S1), which is the sum of the extracted capacitors with each coupling counted once. Junction capacitance is not part of these figures, because it stays with the devices (0.34 um² of drain for each unit).

2.4 Against the design
----------------------

The solver takes the capacitance of a latch node as ``load_capacitance`` per um² of mirror and copy gate plus ``node_capacitance`` (``designs/onoff_monitor/design.tcl``). With B = 8 from the strings {8 1}, a latch node carries 8 + 2 × 1 = 10 units of 1 um², so the design assumes the values in the following table for each of OFF and ON.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Term
     - Value
     - Capacitance
   * - ``load_capacitance`` × gate area
     - 5 fF/um² × 10 um²
     - 50 fF
   * - ``node_capacitance``
     -
     - 70 fF
   * - Latch node
     -
     - 120 fF

``node_capacitance`` stands for everything on the node but the gates: wiring, drain junctions and the pair's drains. The tile's wiring is compared with it in the following table, from run W1. The second column counts the D1 to D2 coupling twice, because the two nodes move in opposite directions while the latch turns over.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Net
     - Wiring
     - Of node_capacitance
     - Coupling counted twice
     - Of node_capacitance
   * - D1 (OFF)
     - 25.15 fF
     - 36 %
     - 39.47 fF
     - 56 %
   * - D2 (ON)
     - 35.29 fF
     - 50 %
     - 49.61 fF
     - 71 %

The mirror tile alone takes half to three quarters of the 70 fF, before the comparator's drains, the drain junctions and the wiring between tiles are added. The two latch nodes also differ, because D2 carries 10.6 fF more to VDC than D1 does, while the solver takes them equal. Both points are to be checked again with the extracted comparator tile.
