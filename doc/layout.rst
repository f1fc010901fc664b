..
   ----------------------------------------------------------------------------
   layout.rst   tiles of the on/off monitor as drawn
   ----------------------------------------------------------------------------

============================
Layout of the on/off monitor
============================

1 Tiles
=======

Each part of the monitor is laid out as a tile of its own, one for each subcircuit of the generated netlist ``designs/onoff_monitor/onoff_monitor.spice``: ``hyst_mirror``, ``comparator`` (with ``hyst_mirror`` placed inside it), ``output_stage``, ``reference``, ``ref_ok``, ``divider`` and ``divider_cap`` (section 11). ``tool/layout/tile.tcl`` draws every tile in Magic from the devices and nets of the netlist alone, through the kit's device generators. signoff checks each tile on its own with the kit's DRC deck, LVS against the subcircuit and Magic's extraction. ``make widespace`` checks the space beside wide metal lines (M1.e to M5.e and M1.f to M5.f) in every tile and the monitor with ``tool/layout/wide_space.py``, because signoff's DRC misses it between two wide lines (``README.md``, section 6). ``tool/layout/monitor.tcl`` places the tiles and routes them into the whole monitor (section 9).

Transistors of one model, W and L form a block. A block of two or more units is placed as a common-centroid array (``atalaia::tile::plan``) with a dummy at each row end, 1 um long or as long as the unit if that is shorter. MOS capacitors (drain on source) and lone devices get no dummies. A row holds devices of one kind, NMOS on the substrate, PMOS in the common well, or PMOS each in a well of its own where the body is on the device's own source (the divider elements and the string S1 to S7). A row consists of a routing channel of Metal2 tracks 0.39 um wide at 0.63 um pitch, which leaves the 0.24 um that M2.e asks beside a wider line, the devices with their gate contacts at the bottom and Metal1 stubs down to the tracks, and a tie strip above the devices where neither the guard ring nor another strip is within 15 um. A net that stays in one channel keeps its Metal2 track. Ports and nets of several channels run on Metal3 rails over the devices. A port that the level above joins to another tile runs to the top edge of the tile, where it is labelled and numbered in subcircuit order. Every other rail, internal nets and ports that no other tile uses (``atalaia::tile::local_ports``), ends at its last via and is labelled there. VBP is a quiet net: the NMOS devices on it are placed after the others, so that they share the top NMOS row next to the PMOS mirror, and its rail keeps a free pitch on either side (section 10). The guard ring is a cell of its own, instance ``guard_ring``: an n-tap where every device is a PMOS of the one well, otherwise a substrate tap on VSS. Of the widths at which an array gains a column or the capacitors change rows, the generator draws the one of least area, with the tile's sides within 3 to 1 where a width allows it.

MIM capacitors are placed over the rows by ``tool/layout/mim.tcl``. Each plate is brought down to a Metal3 pad through a Via4 and Via3 stack and strapped on Metal4 to its rail. Plates are 0.6 um apart (M5.f) and TopMetal1 strips at least 1.7 um apart, and the least side drawn is 1.54 um, below which the kit generator's contact holds no Vmim. No rule of the kit's deck keeps MIM off active area, poly or Metal1 to Metal4.

The figures of sections 2 to 8 come from the runs in the following table, made on the netlist of commit 0765def (sha256 186eb1f2) with the generator of commit cc361aa, except the pictures, which are of run L2. Sections 9 and 10 name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Gives
   * - L1
     - ``make layout``
     - ``build/gds/CELL.gds`` of the six tiles
   * - S1
     - ``signoff run signoff/onoff_monitor.toml --only drc,lvs,pex``
     - drc 6 of 6 and lvs 12 of 12 passed, figures ``CELL.area_um2`` and ``CELL.wiring_fF``
   * - S2
     - ``signoff extract signoff/onoff_monitor.toml CELL``
     - ``build/extracted/CELL.spice``, flat, with the schematic's net names
   * - W1
     - ``tclsh tool/atalaia wiring build/extracted/CELL.spice NET ...``
     - wiring capacitance of the named nets of the S2 netlists
   * - P1
     - ``make pictures`` (``tool/layout/picture.py`` in KLayout's Python)
     - ``doc/layout/CELL.png`` from the L1 GDS
   * - N1
     - ngspice, the trip bench at tt and at ss_m20 with the S2 netlist of ``divider`` in place of the schematic divider
     - V_on, V_off and hysteresis at 1 V/ms
   * - N2
     - ngspice, the load discharge of ``reference_fall.sp`` at ff_m20 with the S2 netlist of ``reference`` in place of the schematic reference
     - VREF as the rail passes V_off
   * - L2
     - ``make layout`` at commit f223c34: rails ended at their last via, VBP placed as a quiet net, and the B = 8 sizing
     - ``build/gds/CELL.gds`` of the six tiles and the monitor
   * - P2
     - ``make pictures`` on the L2 GDS
     - ``doc/layout/CELL.png``

``tool/atalaia wiring`` sums the capacitors of an extracted netlist for each named net, to VSS and to every other net. Nodes joined by a wiring resistor count as one net. ``tests/wiring.test`` holds it against hand sums and against an ngspice AC run of a small case.

2 Area
======

The following table gives each tile's area and outline from runs S1 and P1, and its devices from the schematic and from the S2 netlist, whose extra devices are the dummies.

.. list-table::
   :header-rows: 1

   * - Tile
     - Area
     - Outline
     - Devices, schematic
     - Devices, layout
   * - hyst_mirror
     - 381 um^2
     - 23.9 um x 15.9 um
     - 18
     - 24
   * - comparator, with hyst_mirror
     - 1988 um^2
     - 30.9 um x 64.4 um
     - 33
     - 45
   * - output_stage
     - 1018 um^2
     - 28.6 um x 35.6 um
     - 26
     - 36
   * - reference
     - 5783 um^2
     - 51.0 um x 113.3 um
     - 35
     - 71
   * - ref_ok
     - 3018 um^2
     - 86.0 um x 35.1 um
     - 14
     - 22
   * - divider
     - 6089 um^2
     - 52.5 um x 115.9 um
     - 15
     - 24

The five tiles of the monitor (``hyst_mirror`` sits inside ``comparator``) take 17,895 um^2, four times the layout target of 4500 um^2 and three times the 6000 um^2 of the area row, before any wiring between tiles. The first drawing of the same tiles took 40,600 um^2. Shorter dummies, no dummies on MOS capacitors, arrays wrapped to a chosen tile width, rails over the devices and tie strips only where needed brought it down.

The divider sets a floor. Its seven 23.04 um squares and the compensation square (4.37 um in the sizing of run L2) hold about 3720 um^2 of MIM, or 4110 um^2 of Metal5 plate, which no transistor of its own tile is large enough to lie under. With plates at their least spacing and a ring, the tile cannot go below about 4700 um^2, more than the layout target for the whole monitor. The reference is limited by its long devices: the PMOS mirror units of L = 40 um and MS set its width, and its 19 rows each carry a channel. In ``ref_ok``, MC (L = 80 um) sets the width, and the 23 um MIM square lies over the rows.

3 hyst_mirror
=============

.. figure:: layout/hyst_mirror.png
   :width: 60 %

   ``hyst_mirror`` from run L2, pictured by run P2.

``hyst_mirror`` is the B-ratio PMOS load of the latch: 18 units of W = 1 um, L = 1 um (1 + 8 + 8 + 1) in three rows of six with a dummy at each row end, in one n-well inside an n-tap ring, which is the tile's only well tie. Its ports D1 and D2 join the comparator's OFF and ON.

The following table gives the wiring capacitance of its latch nodes from run W1.

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - To VSS
     - To the other latch node
     - To VDC
   * - D1 (OFF)
     - 22.5 fF
     - 0.3 fF
     - 11.1 fF
     - 11.1 fF
   * - D2 (ON)
     - 25.3 fF
     - 0.1 fF
     - 11.1 fF
     - 14.2 fF

4 comparator
============

.. figure:: layout/comparator.png
   :width: 40 %

   ``comparator`` from run L2, pictured by run P2.

The comparator holds the NMOS pair (four units of 2 um by 1 um), the five tail units and MF (4 um by 5 um), the switches, CON, the two boost units (10 um by 11.4 um, MOS capacitors without dummies) and ``hyst_mirror`` as a subcell. The following table gives the wiring capacitance of its nets that matter from run W1, ``hyst_mirror`` included.

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - To VSS
     - Largest couplings
   * - OFF
     - 32.5 fF
     - 1.9 fF
     - ON 11.2 fF, VDC 11.6 fF
   * - ON
     - 45.3 fF
     - 5.3 fF
     - OFF 11.2 fF, VDC 16.8 fF, TAIL 4.4 fF
   * - TAIL
     - 40.6 fF
     - 12.3 fF
     - VBT 9.4 fF, VDC 5.9 fF
   * - VREF
     - 14.4 fF
     - 5.0 fF
     - ON 3.6 fF, OFF 2.1 fF
   * - VCRESC
     - 14.8 fF
     - 3.3 fF
     - SW 3.7 fF, ON 3.5 fF, TAIL 3.5 fF

The solver takes each latch node as 5 fF per um^2 of mirror and copy gate plus ``node_capacitance``, 70 fF, for wiring, junctions and the pair's drains (``designs/onoff_monitor/design.tcl``). The tile's wiring takes 32.5 fF of it on OFF and 45.3 fF on ON, and the output stage adds 3.2 fF and 4.7 fF. The assumption holds, but the two nodes differ by 14 fF, where the solver takes them equal. The tap VCRESC carries 14.8 fF here against the pair's gate alone in the solver (``tap_wiring`` is zero).

5 output_stage
==============

.. figure:: layout/output_stage.png
   :width: 40 %

   ``output_stage`` from run L2, pictured by run P2.

The output stage holds 26 devices, most of them single, with 16 nets, so each row's channel is about as tall as its devices. From run W1, N1 carries 9.7 fF (3.1 fF to VSS), X 28.4 fF, NG 15.9 fF and PG 22.2 fF. These nodes are driven by tens of nanoamperes, so their wiring adds well under a microsecond to an edge.

6 reference
===========

.. figure:: layout/reference.png
   :width: 40 %

   ``reference`` from run L2, pictured by run P2.

The reference holds the PMOS mirror (MP1, MP2, MP3 and MPT, 2 um by 40 um), the pair M1, MT and the M2 array (8 um by 10 um), the strings MR and MD (0.5 um by 15 um), the start-up and the diode string S1 to S7 in wells of their own. The following table gives the wiring capacitance of its bias nets from run W1.

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - To VSS
     - To VDC
     - To nets held at VSS
   * - VBP
     - 102.9 fF
     - 13.4 fF
     - 71.0 fF
     - 15.9 fF (VREF 4.3 fF, KICK 4.1 fF, VBN 2.1 fF and the nodes of MD)
   * - VBN
     - 101.5 fF
     - 50.9 fF
     - 6.0 fF
     - 42.4 fF (Y 11.9 fF, X 11.6 fF, KICK 9.0 fF)
   * - VREF
     - 116.0 fF
     - 55.6 fF
     - 5.1 fF
     - 50.7 fF (the nodes of MD 27.8 fF, R1 10.2 fF, X 5.2 fF)
   * - VBT
     - 26.8 fF
     - 10.9 fF
     - 4.0 fF
     - 7.7 fF

VBP must follow the rail on the load discharge, so the design allows only a few femtofarads on it to nodes held at VSS (``doc/benches.rst``, section 8). The tile puts about 29 fF there (13.4 fF to VSS and 15.9 fF to other such nodes), drawn by Metal3 rails that run past VBP over the whole height of the tile. In run N2, with the extracted reference in place of the schematic one, VREF is 0.747 V as the 50 mV/us fall passes V_off at ff_m20, against 0.800 V on the schematic and a settled 0.807 V, so the reference_on_fall row (1 %) is lost by a wide margin. The first drawing, with 111 fF from VBP to VBN, VBT and VREF, gave 0.641 V. VBP therefore needs a short route away from held nodes. Section 10 gives the drawing that followed and the row's figures on it.

7 ref_ok
========

.. figure:: layout/ref_ok.png
   :width: 80 %

   ``ref_ok`` from run L2, pictured by run P2.

The ready detector holds the timer leg, the inverters and the 23 um MIM square CT over its rows. From run W1, EN carries 44.4 fF (11.9 fF to VSS, 9.3 fF to EPS, 8.3 fF to REF_OK), against CT's 0.8 pF, and MG 75.9 fF, 51.7 fF of it to VDC, which is harmless on a node that follows the rail.

8 divider
=========

.. figure:: layout/divider.png
   :width: 40 %

   ``divider`` from run L2, pictured by run P2.

The divider holds the seven elements, each in a well of its own, under two columns of MIM squares. The solver's divider model has no shunt at the inner nodes (``well_capacitance`` and ``tap_wiring`` are zero until the layout gives them). The following table gives what the tile adds, from run W1.

.. list-table::
   :header-rows: 1

   * - Net
     - Total
     - To VSS
     - To VDC
     - Largest coupling to a node that is not a neighbour
   * - E1
     - 52.3 fF
     - 26.4 fF
     - 3.9 fF
     - E4 9.8 fF
   * - E2
     - 51.5 fF
     - 15.9 fF
     - 3.1 fF
     - E6 10.6 fF
   * - VCRESC
     - 40.6 fF
     - 11.5 fF
     - 5.5 fF
     - E4 8.6 fF, E2 7.9 fF (neighbours)
   * - E4
     - 61.6 fF
     - 12.7 fF
     - 3.6 fF
     - E1 9.8 fF
   * - E5
     - 49.2 fF
     - 12.8 fF
     - 5.1 fF
     - E2 1.8 fF
   * - E6
     - 52.6 fF
     - 12.2 fF
     - 11.6 fF
     - E2 10.6 fF

Against the 800 fF elements these shunts are 1.5 % to 3.3 % at each node, and they pull the capacitive ratio that the tap follows on a ramp away from 3/7. In run N1 the extracted divider moves the 1 V/ms trip points as the following table gives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic divider: V_on, V_off, hysteresis
     - Extracted divider: V_on, V_off, hysteresis
   * - tt
     - 2.154 V, 1.842 V, 0.313 V
     - 2.255 V, 1.814 V, 0.441 V
   * - ss_m20
     - 2.223 V, 1.943 V, 0.280 V
     - 2.340 V, 2.031 V, 0.308 V

The hysteresis at tt leaves the 0.40 V window. The n-well of each element adds a further 15.6 fF to 21.2 fF to VSS at the same nodes, which no extraction carries (``doc/benches.rst``, section 5). The divider's wiring and wells therefore have to enter the design: each inner node's shunt compensated by its own capacitor, with the lag model counting them, and the layout kept symmetric so that couplings between nodes that are not neighbours vanish.

9 Whole monitor
===============

.. figure:: layout/onoff_monitor.png
   :width: 80 %

   ``onoff_monitor`` as assembled by ``tool/layout/monitor.tcl``, pictured by ``tool/layout/picture.py``.

``tool/layout/monitor.tcl`` reads the instances of ``onoff_monitor`` and their nets from the netlist and places the tiles in two rows about one routing channel of Metal2 tracks, with Metal3 stubs continuing each tile's port rails. Of every split into two rows, order, mirror image and offset, it keeps the arrangement of least area and least weighted wire, with VCRESC and VBP weighted four times. VDC is a pin at the left edge, VSS and VCTR at the right, and the nets that benches probe are labelled in the top cell. Ports that only one tile uses (the comparator's VBP and REF_OK) are left open. The monitor is clean in signoff's DRC but for density, and in LVS. Its outline is 22,799 um^2 by signoff's figure, against the 6000 um^2 row. It has no fill: the kit's filler fills only inside a seal ring, and the global Activ, GatPoly and Metal1 to TopMetal2 minima are missed (``signoff/pending``).

The rows are judged on the extraction. The divider's wiring capacitance first broke the 1 V/ms rows, so the sizing was mended at the cause, as the following table gives. Each pass measured the divider's wiring from ``signoff extract`` of the assembled monitor with ``tool/atalaia wiring``, entered it as ``divider_parasitics`` in ``designs/onoff_monitor/design.tcl`` and solved again (``make update``), after which the tiles and the monitor were drawn again.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Compensation
     - Extracted monitor at 1 V/ms, 11 corners
   * - sizing of the schematic (B = 8, two pair units)
     - 5.1 fF
     - hysteresis 0.35 V to 0.55 V, V_on 2.15 V to 2.39 V (signoff run with wire resistance, stopped after the trip bench)
   * - first pass: the solver now picks one pair unit and B = 15/2
     - 31.2 fF
     - not run, the tap's capacitive ratio on the redrawn layout was 0.4315 against 3/7
   * - second pass
     - 28.3 fF
     - hysteresis 0.314 V to 0.337 V, V_on 1.997 V to 2.238 V (signoff run with wire resistance)
   * - measured again after rails were ended at their last via (commit 61d0956)
     - 29.4 fF
     - hysteresis 0.296 V to 0.335 V (signoff run of 61d0956, stopped after the glitch bench)
   * - measured again on the B = 8 pick, eight units against one (commit f223c34)
     - 32.2 fF
     - hysteresis 0.275 V to 0.316 V, V_on 1.973 V to 2.217 V (signoff run of 0adf478)
   * - the tap's couplings to OFF and ON (10.5 fF) counted to the rail instead of VSS (commit 8df1f22, committed)
     - 13.0 fF
     - hysteresis 0.320 V to 0.419 V, over 0.40 V at four 85 C corners, V_on 2.059 V to 2.308 V (signoff sim of trip at 8df1f22)

Counted to VSS, the couplings of the tap to OFF and ON made the compensation too large. Both latch nodes sit a diode below the rail until V_on, so on a rising rail they pull the tap up, and the tap followed 0.440 to 0.442 of the rail on a 1 V/ms ramp at -20 C against its diode ratio of 3/7. At -20 C the divider relaxes to its diode ratio over hundreds of milliseconds, so the static trip points depended on the rail's history there: 0.193 V of hysteresis at ff_m20 on a continuous 0.01 V/ms triangle against 0.250 V from trip_static, and 0.168 V to 0.214 V after 200 ms at the top of the rail (hold bench). Counted to the rail, the compensation fell to 13.0 fF, the static hysteresis became 0.266 V to 0.383 V, and the triangle agrees with trip_static within 12 mV (``doc/benches.rst``, section 2).

The 1 V/ms hysteresis then exceeds 0.40 V at 85 C. The latch's hysteresis is proportional to absolute temperature, 0.267 V at -20 C and 0.379 V at 85 C in trip_static at tt, and the 1 V/ms ramp adds 35 mV to 55 mV to it, so the span from the cold static figure to the hot 1 V/ms one is 0.153 V against the 0.15 V of the window, and no mirror ratio fits both ends. The attempts are given in the following table.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Static hysteresis, -20 C
     - 1 V/ms hysteresis, 85 C
   * - compensation 32.2 fF, OFF and ON counted to VSS (0adf478)
     - 0.250 V to 0.257 V in trip_static, 0.193 V at ff_m20 on the continuous triangle
     - 0.289 V to 0.316 V
   * - compensation 13.0 fF, OFF and ON counted to the rail (8df1f22, committed)
     - 0.266 V to 0.270 V
     - 0.399 V to 0.419 V
   * - as above with ten tail units and B = 15/2, parasitics not measured again (not committed)
     - not run
     - 0.428 V to 0.433 V at tt_85, ss_85 and fs_85

A faster latch did not help here, and the mend needs a hysteresis whose temperature coefficient is smaller than that of the latch alone. The row stays open with its best figure (``signoff/pending``).

The B = 8 pick came from the solver once it took the extraction's trip points as ``layout_offsets`` (``designs/onoff_monitor/design.tcl``). Its comparator tile is smaller, and the monitor's outline went from 22,799 um^2 to 20,324 um^2 by signoff's figure. On its extraction the static rows and the V_on spread over mismatch are met. What still breaks the table is given in ``signoff/pending``: the 1 V/ms hysteresis at 85 C (below), the reference's sag on the load discharge (section 10), which takes the turn-off and the autonomy with it, the charge at turn-on at two corners, the divider's wells, the area and the density.

10 Reference bias on the load discharge
=======================================

VBP is the gate of the reference's PMOS mirror, so it must fall with the rail on the 50 mV/us load discharge. Every femtofarad from VBP to a node held at VSS draws 50 fA from the diode MP2 there, and the mirror copies lose that share of the loop current. VREF also sits on a high-impedance node, the string MD, and couplings from it to nodes that follow the rail pull it the same way. The own row reference_on_fall allows 1 % of VREF as the rail passes V_off. On the schematic it is 0.67 % to 0.83 %. On the first assembled monitor (commit 4477934) it was 6.3 % to 8.2 %.

The following table gives the runs of this section.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Gives
   * - R1
     - ``signoff sim signoff/onoff_monitor.toml reference_fall`` at commit 4477934 and at commit 61d0956
     - ``vref_fall_error_pct`` at the 11 corners on the extraction
   * - R2
     - ngspice on copies of R1's ff_m20 deck, with capacitors of the extracted netlist removed as the tables below give
     - the same figure at ff_m20
   * - R3
     - ngspice on copies of R1's ff_m20 deck at 4477934, with MP2, MK, the M2 array and the MR string copied k times in parallel in the extracted netlist
     - the same figure at ff_m20
   * - W2
     - ``signoff extract`` of ``reference`` and ``tool/atalaia wiring`` at commit 61d0956
     - VBP's wiring capacitance

The following table gives where the error came from at ff_m20 on the extraction of 4477934 (R2).

.. list-table::
   :header-rows: 1

   * - Copy of the extracted netlist
     - VREF error at ff_m20
   * - as extracted
     - 8.18 %
   * - VBP to VSS (13.4 fF) removed
     - 5.67 %
   * - VBP to VREF and KICK (8.5 fF) removed
     - 5.90 %
   * - every capacitor from VBP to a net other than VDC removed
     - 1.49 %
   * - every capacitor on VREF removed
     - 5.48 %
   * - every capacitor on a net of the reference removed
     - 0.34 %

Each femtofarad from VBP to a held node costs about 0.2 % of VREF. The attempts to mend it are given in the following table.

.. list-table::
   :header-rows: 1

   * - Attempt
     - VBP to nodes held at VSS
     - reference_on_fall, 11 corners
   * - first tile drawing (section 6)
     - 111 fF to VBN, VBT and VREF alone
     - VREF 0.641 V at ff_m20 in run N2 against 0.800 V
   * - tile of commit cc361aa, monitor of 4477934
     - 29 fF (32 fF in the monitor)
     - 6.3 % to 8.2 % (R1)
   * - loop leg copied k times in the netlist of 4477934, not drawn (R3)
     - unchanged
     - 6.42 % at k = 2, 4.64 % at k = 4 (ff_m20); 10 nA more rail current for each copy
   * - rails ended at their last via, MK moved beside MS and a free pitch on either side of VBP's rail (commit 61d0956, committed)
     - 11.8 fF: VSS 3.1 fF, VREF 3.5 fF, KICK 2.6 fF, VBT 1.2 fF, VBN 1.0 fF (W2)
     - 3.93 % (ss_85) to 5.00 % (ff_m20) (R1)

The copies of the loop leg help less than their current, because the error is not the mirror's alone. On the drawing of 61d0956, R2 at ff_m20 gives 2.21 % with VBP's held couplings removed, 2.40 % with every capacitor on VREF removed, 3.11 % with VREF's couplings to VDC (4.1 fF) and VBP (3.5 fF) removed, and 0.34 % with every capacitor of the reference's nets removed. The row therefore needs both VBP and VREF held to about 1 fF of such coupling, or VREF decoupled to VSS. A decoupling capacitor would have to hold about 0.5 nA of coupled current for the 32 us of the fall, which takes about 5 pF for 0.5 %, and VREF would then take about 400 us to charge from MP3's 10 nA at start-up, longer than the ready detector's timer. The row stays open with the best figure, 3.93 % to 5.00 %.

11 Divider tiles
================

The divider was designed again as a stack with two tap capacitors (``doc/divider.rst``), and it is laid out as two tiles. ``divider`` holds the seven elements with a dummy at each end, each in a well of its own drawn at the kit's least NWell border and spacing (NW.c1, NW.e1, NW.b1), and one guard ring. ``divider_cap`` holds the two MIM capacitors alone, with no guard ring, because it is meant to lie over the transistors of other parts once the monitor is drawn for area. Its ports run on Metal3 rails to pins at its top edge. The tap is the top plate of both capacitors. The same well margins shrank the reference tile, whose string S1 to S7 is drawn the same way, from 19 rows to 18. The monitor places ``divider_cap`` as one more tile for now.

The tiles were checked in the signoff run of commit 51f021e (``signoff run signoff/onoff_monitor.toml``). The table below gives signoff's area figures.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Outline
     - DRC and LVS
   * - divider (elements and wells)
     - 552 um^2
     - 45.02 um x 12.26 um
     - clean, 7 devices
   * - divider_cap (MIM, 1321 um^2 of capacitor)
     - 1657 um^2
     - 28.63 um x 57.88 um
     - clean, 2 devices
   * - reference
     - 5566 um^2
     - 53.68 um x 103.69 um
     - clean
   * - onoff_monitor
     - 19,791 um^2
     - 137.87 um x 143.55 um
     - clean but for the density minima, 115 devices

The divider's wiring was measured on the monitor's extraction at commit 51f021e and the two commits before it (``signoff extract`` and ``tool/atalaia wiring``) and is part of the sizing (``divider_parasitics``). The inner nodes carry 3.4 fF to 9.3 fF each, mostly to their neighbours, and the tap 24.9 fF to VSS, most of it along the top plates' wiring down the side of ``divider_cap``. The monitor's channel routes the tap on one of two lanes, depending on the height of ``divider_cap``. With a 27.32 um or 27.53 um XCL it runs beside OFF and VCTR (28.6 fF to VSS and 15.9 fF to the rail and the latch nodes, the figures of the sizing), and with the drawn 27.43 um XCL beside VDC (26.2 fF and 19.9 fF). Each set of figures sizes the capacitor that draws the other lane, so the sizing keeps the first set, and the drawn lower capacitor is 8 fF (0.7 %) larger than the second set asks for. The reference tile's couplings were not measured again after it was redrawn.

12 Area estimate
================

``tool/lib/area.tcl`` estimates the outline of every tile from the netlist alone, so that the solver can weigh the block's layout area instead of the comparator's gate area. It plans each subcircuit as ``tool/layout/tile.tcl`` does, with the same blocks, common-centroid arrays and dummies, rows, channel tracks, rails, tie strips and ring, at every width the generator tries, and keeps the width that the generator would draw. The ``rule`` and ``row_space`` arrays and the quiet nets are read from the generator itself, and MIM capacitors are planned by ``tool/layout/mim.tcl`` as in the drawing. In the kit generator's drawing of a device cell the diffusion is L + 0.68 um long, and the cell is W + 0.55 um high for the NMOS and W + 1.24 um for the PMOS with its own well. Beyond the ring the outline takes the ring's Activ and thick oxide (0.52 um), or in a tile of one well that well (0.95 um).

The block figure is the sum of the tiles that ``onoff_monitor`` places, with ``hyst_mirror`` counted inside ``comparator``. A cell of MIM capacitors alone (``divider_cap``, ``timer_cap``) counts only by the part of its outline that exceeds the summed transistor tiles, since it is meant to lie over them. A margin of 36.8 % is added for the routing channel, the wiring between tiles and the block's edge. It is the outline of the drawn monitor over the seven tiles it places, 19,329.1 um^2 against 14,130.1 um^2 in run A1, and ``tests/area.test`` holds the margin to that file. The solver ranks the candidates that pass by this block figure (``block_area_um2`` in the sizing), and ``tool/atalaia size`` prints it by tile for the chosen candidate and the runner-up. With the grid held at the drawn comparator one candidate passes, so the objective does not yet change the pick.

The figures of this section come from the runs in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 50 42

   * - Run
     - Command
     - Gives
   * - A1
     - ``make layout`` and ``tclsh tool/atalaia areas`` at commit 72a3d25
     - ``designs/onoff_monitor/tile_areas.tcl``, the outline of every tile and of the monitor
   * - A2
     - ``make update`` at commit 72a3d25 with the margin of this section
     - the estimate of every tile and of the block for the chosen candidate (no other candidate of the grid passes)
   * - A3
     - ``tclsh tests/run.tcl -files area.test``
     - every estimate within 10 % of run A1

The following table gives the estimate of each tile from run A2 against its drawn outline from run A1.

.. list-table::
   :header-rows: 1

   * - Tile
     - Estimate
     - Drawn
     - Error
   * - hyst_mirror
     - 380.8 um^2 (23.89 um x 15.94 um)
     - 380.8 um^2
     - 0.0 %
   * - comparator, with hyst_mirror
     - 2109.5 um^2 (28.07 um x 75.15 um)
     - 2109.5 um^2
     - 0.0 %
   * - output_stage
     - 1017.7 um^2 (28.57 um x 35.62 um)
     - 1017.7 um^2
     - 0.0 %
   * - reference
     - 6474.5 um^2 (74.91 um x 86.43 um)
     - 6474.5 um^2
     - 0.0 %
   * - ref_ok
     - 1696.3 um^2 (56.02 um x 30.28 um)
     - 1696.3 um^2
     - 0.0 %
   * - timer_cap (MIM alone)
     - 623.1 um^2 (24.20 um x 25.75 um)
     - 623.1 um^2
     - 0.0 %
   * - divider
     - 551.9 um^2 (45.02 um x 12.26 um)
     - 551.9 um^2
     - 0.0 %
   * - divider_cap (MIM alone)
     - 1657.1 um^2 (28.63 um x 57.88 um)
     - 1657.1 um^2
     - 0.0 %

The estimate lands on the generator's own choice of width for every tile, so the errors are those of the rounding in ``tile_areas.tcl``, below 0.01 %. The transistor tiles sum to 11,849.8 um^2, and the two MIM cells fit over them, so the block comes to 16,210.6 um^2 with the margin (run A2). The drawn monitor is 19,329.1 um^2, because it still places ``divider_cap`` and ``timer_cap`` as tiles of their own.

13 Reference and ready detector
===============================

The reference of pair ratio 16 (``doc/reference.rst``) holds about 570 um^2 of gate and the ready detector about 110 um^2, against about 1050 um^2 and 330 um^2 before, with the timer capacitor in ``timer_cap``. The tile generator draws the reference in 6474.5 um^2 and the ready detector in 1696.3 um^2 (run A1), 8170.8 um^2 against the plan's 2000 um^2. The reference's 34 string units and 17 pair units each sit in a unit cell of their own with a dummy at every row end, and every inner node of a string takes a channel track, so the tile holds about 9 % gate. Strings drawn as one diffusion with shared source and drain, and one ring about the monitor, are the drawing for area that is still to come (``signoff/pending``).

The wiring of VREF and VBP on the monitor drawn at commit 72a3d25 was measured with ``signoff extract signoff/onoff_monitor.toml reference ref_ok onoff_monitor`` and ``tclsh tool/atalaia wiring build/extracted/onoff_monitor.spice VREF VBP``. VBP carries 57.4 fF to VDC, which it must follow, and 14.5 fF to nodes held low (4.7 fF to VSS, 7.4 fF to VREF, 0.9 fF to KICK, 0.8 fF to VBT and 0.7 fF to VBN). VREF carries 9.7 fF to VDC, 7.4 fF to VBP, 5.6 fF to VBT, 4.8 fF to OFF and 3.5 fF to KICK, besides 82 fF to the MR string's inner nodes and 29 fF to MD's, over which it runs as their gate, and 87.7 fF to VSS. The plan asks for about 1 fF of each, so the couplings stay open in ``signoff/pending``.
