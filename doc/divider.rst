..
   ----------------------------------------------------------------------------
   divider.rst   rising-voltage divider of the on/off monitor
   ----------------------------------------------------------------------------

=================================
Rising-voltage divider
=================================

1 Design
========

The divider gives VCRESC = k VDC with k = 3/7. Seven diode-connected ``sg13_hv_pmos`` elements of W = 2 um, L = 1 um, each in its own n-well tied to its source, are stacked from VSS to VDC, and the tap sits three elements up. The diodes set the tap at DC. On a ramp the tap follows two MIM capacitors, one from the tap to VDC and one from the tap to VSS, so that the tap needs no current from the diodes to follow the rail. The capacitors are the subcircuit ``divider_cap`` of their own, so that the layout can place them over other parts. The netlist writer emits both subcircuits from the sizing, and the monitor instantiates them side by side.

The subcircuits and their devices are given in the table below, from the committed sizing.

.. list-table::
   :header-rows: 1

   * - Subcircuit
     - Device
     - Size
     - Value
   * - ``divider``
     - XE1 to XE7, ``sg13_hv_pmos``
     - W = 2 um, L = 1 um
     - 58 nA at a 3.3 V rail at ff_85, 0.04 nA at ss_m20
   * - ``divider_cap``
     - XCH, VCRESC (top plate) to VDC, ``cap_cmim``
     - 23.85 um square
     - 0.857 pF
   * - ``divider_cap``
     - XCL, VCRESC (top plate) to VSS, ``cap_cmim``
     - 27.32 um square
     - 1.12 pF

The tap is the top plate of both capacitors, and the bottom plates on Metal5 are the rails, so that the plates' capacitance to the substrate lies on VDC and VSS and not on the tap. The two capacitors hold C_VDC / (C_VDC + C_VSS + C_load + C_inner) = k. C_load is the tap's own load to VSS, the pair's gate (3.4 fF) and the tap's share of well and wiring. C_inner stands for the shunts to VSS at the other five inner nodes. Each draws part of its charge through the tap, the node j below the tap the share j/m and the node above it the share (n - j)/(n - m), so a shunt s at every inner node loads the tap like s (26/21) (7/3) = 2.89 s to VSS. The solver picks the total of the two capacitors from a list (0.5 pF to 3 pF) as the smallest that keeps the tap within 10 mV of k VDC on the three ramps of section 2 at every corner, with the inner shunts off their design value by 5 fF either way. It picked 2 pF. The model counts the shunts' charge and the diodes' pull, and holds at the hot corners, where the diodes carry the tap. At -20 C the inner nodes hang on the elements' own capacitance, and the tool's model is pessimistic there.

The design value of the inner shunt is 2.5 fF. An element's n-well holds about 11 fF to the substrate at 0 V to 1 V of reverse bias (kit model ``ddnwpsub`` for a 3.22 um by 3.24 um well), which neither the schematic nor Magic's extraction holds. At the hot corners the tap is balanced for a shunt of 2.5 fF, and at -20 C for about twice that, because the cold diodes no longer pull the inner nodes. The wiring that ``tool/atalaia wiring`` measured on the extracted monitor is counted as well (``divider_parasitics`` of the design file). Most of it is the tap's 28.6 fF to VSS along the top plates' wiring in ``divider_cap``, nearly balanced by its 15.9 fF to the rail and to the latch nodes, so it moved the lower capacitor by 6 fF. From the schematic, which holds neither wiring nor wells, to the extraction with 10 fF of well at every node, the tap stays within 10 mV of k VDC at every corner (section 3).

2 Divider-only deck
===================

``tool/atalaia divider NETLIST`` places ``divider`` and ``divider_cap`` of a netlist alone on a rail and prints the tap's error V(VCRESC) - k V(VDC) at each corner, in three transients: the rail rising from 0 V at 1 V/ms through V_on (e_rise), falling back from 3.3 V at 1 V/ms through V_off (e_fall), and falling at 50 mV/us from its DC point at V_on + 0.3 V through V_off (e_fast). V_on and V_off are 2.2 V and 1.9 V unless given. ``-shunt F`` adds F to VSS at every node of the stack but the rails, the tap included. It also prints the rail current at 3.3 V. The default corners are the five 85 C corners and ss_m20. A positive error is a tap above k VDC, which lowers the trip point on either edge.

The deck was checked against a hand calculation of a capacitive ladder (``tests/cases/divider_ladder.spice``, test ``divider_deck-ladder-1`` and ``-2``): five R C elements tapped two up with k = 0.4. With no shunt the capacitors divide by 0.25, and with 0.5 pF at each node by 24/269, so a fall from 2.5 V to 1.9 V leaves the tap 90.0 mV and 186.5 mV above 0.4 V(VDC). ngspice gives both within 0.1 %. The solver's lag model was compared once with the deck on the committed divider at tt_85 with every shunt 7.5 fF above its design value (``divider_deck-model-1``): the model is within 35 % of the deck on all three ramps, with the same sign.

3 Attempts
==========

Three structures were sized and run in the deck at the five 85 C corners and ss_m20. The figures below are from ``tool/atalaia divider`` on the netlists named, at the shunts named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Structure
     - Area
     - Worst tap error
     - Outcome
   * - 1
     - Bare stack of seven W = 5 um, L = 1 um elements, the widest within the 150 nA at 3.3 V (137 nA at ff_85), no capacitors (``designs/onoff_monitor/attempts/divider_bare.spice``)
     - 35 um^2 of gate, seven wells
     - 0 with no shunt; with 10 fF at each node -460 mV rising and +282 mV falling at ss_m20, and +111 mV on the 50 mV/us fall at ss_85
     - rejected: at ss_m20 the stack carries 0.1 nA at 3.3 V and picoamperes near V_off, so the tap cannot follow even 1 V/ms on its wells alone
   * - 2
     - Current-biased generator after Figure 34 of 'RF-Powered Integrated Temperature Sensor' (section 3.6): twice the reference current from VBP through two PMOS diodes into a copy of the reference's MD string (``designs/onoff_monitor/attempts/divider_generator.spice``, run with ``generator_probe.sp`` beside it and the monitor's reference, at all eleven corners)
     - about 310 um^2 of gate
     - the rail where VCRESC passes VREF is 1.708 V (ff_85) to 2.273 V (ss_m20) rising, 10 mV higher than falling
     - rejected: the crossing rests on the two diodes' thresholds and falls 290 mV from -20 C to 85 C, below 1.9 V at four 85 C corners, and its steep slope leaves about half the hysteresis of k = 3/7 for the same B
   * - 3
     - Compensated stack: seven W = 2 um, L = 1 um elements and 2 pF of tap capacitors in ``divider_cap`` (committed)
     - 14 um^2 of gate, seven wells; 1315 um^2 of MIM in ``divider_cap``
     - 9.0 mV (ss_m20, rising) on the schematic, 5.2 mV with the measured wiring, 9.4 mV (ss_m20, 50 mV/us) with the wiring and 10 fF at every node, 16.8 mV with 20 fF
     - chosen

The committed divider is given in the next table with the wiring that ``tool/atalaia wiring`` measured on the extracted monitor (``-design designs/onoff_monitor/design.tcl``) and a shunt of 0 fF, 10 fF and 20 fF at every node, and on its own, as the schematic holds it. The measured wiring with no shunt is what signoff's extraction holds, and 10 fF stands for the wells. Each cell gives e_rise, e_fall and e_fast in mV.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt_85
     - ss_85
     - ff_85
     - sf_85
     - fs_85
     - ss_m20
   * - schematic
     - 2.1, -1.0, -2.4
     - 5.4, -1.9, -2.4
     - 0.5, -0.5, -2.3
     - 1.0, -0.7, -2.3
     - 3.6, -1.3, -2.4
     - 9.0, 5.6, -2.3
   * - wiring
     - 1.4, -0.7, -1.6
     - 3.7, -1.3, -1.7
     - 0.3, -0.4, -1.6
     - 0.7, -0.5, -1.5
     - 2.4, -0.9, -1.6
     - 5.1, 3.2, -3.2
   * - wiring and 10 fF
     - -2.7, 1.4, 3.3
     - -4.7, 2.2, 2.7
     - -0.5, 0.6, 2.7
     - -1.3, 1.0, 3.2
     - -4.2, 1.9, 3.3
     - -3.2, 4.4, -9.4
   * - wiring and 20 fF
     - -6.6, 3.4, 7.7
     - -12.2, 5.6, 6.2
     - -1.4, 1.5, 6.7
     - -3.3, 2.4, 7.7
     - -10.4, 4.6, 7.5
     - -11.2, 4.5, -16.8
   * - rail current at 3.3 V (nA)
     - 21.7
     - 7.9
     - 57.9
     - 35.8
     - 13.1
     - 0.04

The same runs at tt and ff_m20 stay within 9 mV on the schematic and with the wiring up to 10 fF (8.8 mV, ff_m20 rising on the schematic), and reach 16.8 mV at ff_m20 falling with 20 fF. The divider therefore holds the plan's 10 mV from the schematic up to the wells, and 20 fF at every node is past it.

The ladder of the first layout, seven elements of W = 1 um, L = 10 um with 800 fF across each, took 3720 um^2 of MIM. With 15 fF at each inner node it left the tap 82 mV below k VDC at 2.2 V at ss_m20 (the deck's method, run outside the tool while choosing the structure), because a ladder sums the shunts of all six nodes into the tap's capacitive ratio.

4 Rows on the schematic
=======================

The committed monitor with this divider was run with ``signoff sim signoff/onoff_monitor.toml BENCH --schematic`` at the eleven locked corners. The rows are given in the table below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - On the schematic
   * - hysteresis (1 V/ms)
     - 0.25 V to 0.40 V
     - 0.263 V (ff_m20) to 0.386 V
   * - v_on (1 V/ms)
     - 1.9 V to 2.5 V
     - 2.013 V (ff_m20) to 2.288 V
   * - v_on_sigma, 40 samples at tt
     - 60 mV
     - 38.8 mV
   * - hysteresis_wells, tt, ss_m20, ff_85
     - 0.25 V to 0.40 V
     - 0.294 V to 0.389 V (ff_85)
   * - v_on_wells, tt, ss_m20, ff_85
     - 1.9 V to 2.5 V
     - 2.086 V (ff_85) to 2.245 V
