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
     - 27.43 um square
     - 1.13 pF

The tap is the top plate of both capacitors, and the bottom plates on Metal5 are the rails, so that the plates' capacitance to the substrate lies on VDC and VSS and not on the tap. The two capacitors hold C_VDC / (C_VDC + C_VSS + C_load + C_inner) = k. C_load is the tap's own load to VSS, the pair's gate (3.4 fF). C_inner is the load of the wiring and of any shunt at the other inner nodes. Each such node draws part of its ramp current through the tap, the node j below the tap the share j/m and the node above it the share (n - j)/(n - m), so a shunt s at every inner node would load the tap like s (26/21) (7/3) = 2.89 s to VSS. The wiring is that which ``tool/atalaia wiring`` measured on the extracted monitor (``divider_parasitics`` of the design file). Most of it is the tap's 28.6 fF to VSS along the top plates' wiring in ``divider_cap``, nearly balanced by its 15.9 fF to the rail and to the latch nodes, so the wiring changed the lower capacitor by a few femtofarads.

Every node of the stack but the rails also carries the n-well of the element above it, 12 fF to 13 fF to the substrate at 0 V to 2 V of reverse bias (kit model ``ddnwpsub`` for the drawn 2.92 um by 4.54 um well), which neither the schematic nor Magic's extraction holds. The divider is sized with no such shunt. At -20 C the elements carry picoamperes and do not pull the inner nodes, so the tap hardly sees their wells, and a divider sized for a quarter of the well (2.5 fF) led on the schematic at -20 C and drifted while the rail was held (section 3). At 85 C the wells make the tap lag by up to 7 mV at 1 V/ms.

The solver picks the total of the two capacitors from a list (0.5 pF to 3 pF) as the smallest that keeps the tap within 10 mV of k VDC on the three ramps of section 2 at every corner, with the inner shunts 5 fF off their design value. It picked 2 pF. Its model draws a shunt's charge through the tap and lets the elements pull the tap back. That holds at the hot corners, where the elements carry the tap (``divider_deck-model-1``), and is pessimistic at -20 C, where the inner nodes hang on the elements' own capacitance (``divider_deck-model-2``, a listed miss). For the whole well (12.5 fF) the model would reject every total up to 3 pF, while the deck gives at most 13 mV (section 3).

2 Divider-only deck
===================

``tool/atalaia divider NETLIST`` places ``divider`` and ``divider_cap`` of a netlist alone on a rail and prints the tap's error V(VCRESC) - k V(VDC) at each corner, in three transients: the rail rising from 0 V at 1 V/ms through V_on (e_rise), falling back from 3.3 V at 1 V/ms through V_off (e_fall), and falling at 50 mV/us from its DC point at V_on + 0.3 V through V_off (e_fast). V_on and V_off are 2.2 V and 1.9 V unless given. ``-shunt F`` adds F to VSS at every node of the stack but the rails, the tap included. It also prints the rail current at 3.3 V. The default corners are the five 85 C corners and ss_m20. A positive error is a tap above k VDC, which lowers the trip point on either edge.

The deck was checked against a hand calculation of a capacitive ladder (``tests/cases/divider_ladder.spice``, test ``divider_deck-ladder-1`` and ``-2``): five R C elements tapped two up with k = 0.4. With no shunt the capacitors divide by 0.25, and with 0.5 pF at each node by 24/269, so a fall from 2.5 V to 1.9 V leaves the tap 90.0 mV and 186.5 mV above 0.4 V(VDC). ngspice gives both within 0.1 %. The solver's lag model was compared with the deck on the committed divider at tt_85 with every shunt 7.5 fF above its design value (``divider_deck-model-1``): the model is within 35 % of the deck on all three ramps, with the same sign. At ss_m20 with 10 fF (``divider_deck-model-2``) it is not, and the case is kept as a listed miss.

3 Attempts
==========

Three structures were sized and run in the deck at the five 85 C corners and ss_m20. The figures below are from ``tool/atalaia divider`` on the netlists named, at the shunts named, and for the committed divider on the netlist of commit 51f021e.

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
     - 14 um^2 of gate, seven wells; 1321 um^2 of MIM in ``divider_cap``
     - 4.6 mV (ss_m20, rising) on the schematic, 6.7 mV (ss_m20, 50 mV/us) with the measured wiring, 9.1 mV at 1 V/ms and 12.9 mV at 50 mV/us with the wiring and 10 fF at every node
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
     - 1.1, -0.5, -1.2
     - 2.8, -1.0, -1.2
     - 0.2, -0.3, -1.2
     - 0.5, -0.4, -1.2
     - 1.9, -0.7, -1.2
     - 4.6, 2.9, -1.1
   * - wiring
     - 0.4, -0.2, -0.4
     - 1.1, -0.4, -0.5
     - 0.1, -0.1, -0.5
     - 0.2, -0.1, -0.4
     - 0.7, -0.3, -0.4
     - 0.9, 0.5, -6.7
   * - wiring and 10 fF
     - -3.7, 1.8, 4.4
     - -7.2, 3.0, 3.8
     - -0.8, 0.8, 3.7
     - -1.8, 1.3, 4.3
     - -6.0, 2.5, 4.4
     - -7.2, 1.7, -12.9
   * - wiring and 20 fF
     - -7.7, 3.8, 8.8
     - -14.8, 6.5, 7.2
     - -1.6, 1.8, 7.8
     - -3.8, 2.7, 8.8
     - -12.1, 5.2, 8.6
     - -15.2, 1.7, -20.2
   * - rail current at 3.3 V (nA)
     - 21.7
     - 7.9
     - 57.9
     - 35.8
     - 13.1
     - 0.04

The same runs at tt and ff_m20 stay within 4.6 mV on the schematic and 1.3 mV with the wiring, and reach 9.1 mV (ff_m20, falling) with the wiring and 10 fF. The divider therefore holds the plan's 10 mV at 1 V/ms from the schematic up to the wells. On the 50 mV/us fall at ss_m20 the wells take it to 12.9 mV. With 20 fF at every node it is past 10 mV on both ramps.

The divider was first sized for a quarter of the well at every node (2.5 fF). With the same wiring the deck then gave at most 9.0 mV on the schematic and 9.4 mV with 10 fF, but on the schematic the tap led by 5 mV to 9 mV at -20 C. The hold bench on that netlist (``signoff sim signoff/onoff_monitor.toml hold --schematic``) moved V_off by up to 21 mV (ss_m20) after 200 ms at the top of the rail and put the held hysteresis at 0.248 V to 0.251 V at the five -20 C corners, under 0.25 V at three. Sized with no shunt, the committed divider moves V_off by at most 7.4 mV (fs_m20) at the four -20 C corners where the hold bench ran to its end (section 4).

The ladder of the first layout, seven elements of W = 1 um, L = 10 um with 800 fF across each, took 3720 um^2 of MIM. With 15 fF at each inner node it left the tap 82 mV below k VDC at 2.2 V at ss_m20 (the deck's method, run outside the tool while choosing the structure), because a ladder sums the shunts of all six nodes into the tap's capacitive ratio.

4 Rows on the schematic
=======================

The netlist of commit 51f021e, which later commits left as it is, was run with ``signoff sim signoff/onoff_monitor.toml BENCH --schematic`` at the eleven locked corners. The rows are given in the table below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - On the schematic
   * - hysteresis (1 V/ms)
     - 0.25 V to 0.40 V
     - 0.268 V to 0.389 V (ss_85)
   * - v_on (1 V/ms)
     - 1.9 V to 2.5 V
     - 2.016 V (ff_m20) to 2.290 V
   * - hysteresis_static (0.01 V/ms)
     - 0.25 V to 0.40 V
     - 0.258 V (ff_m20) to 0.382 V
   * - v_on_static (0.01 V/ms)
     - 1.9 V to 2.5 V
     - 2.009 V (ff_m20) to 2.287 V
   * - v_on_sigma, 40 samples at tt
     - 60 mV
     - 39.0 mV
   * - hysteresis_wells, tt, ss_m20, ff_85
     - 0.25 V to 0.40 V
     - 0.295 V to 0.390 V (ff_85)
   * - v_on_wells, tt, ss_m20, ff_85
     - 1.9 V to 2.5 V
     - 2.087 V (ff_85) to 2.251 V
   * - hysteresis_held, vctr_held, vctr_falls_held
     - 0.25 V to 0.40 V, 0.9 of the rail, one fall
     - 0.263 V to 0.384 V, VCTR at 0.99999 of the rail or more and one fall, at ten corners; at ss_m20 ngspice stopped on a too-small time step at VDC as VCTR rose (time 2.225 ms)
   * - glitch_fast_ramp, glitch_slow_ramp
     - 0.3 V
     - 61.6 mV and 38.2 mV (ss_m20, 20 fF)
   * - startup_slow
     - -0.05 V to 0.10 V
     - -0.6 mV to 1.8 mV
   * - turnoff_delay (stretch)
     - 2 us
     - 1.39 us to 1.82 us (ss_m20)
   * - rail_current_2v0, rail_current_3v3
     - 300 nA, 500 nA (stretch)
     - 158.5 nA and 241.7 nA (ff_85)
   * - charge_on_edge, charge_off_edge (own)
     - 3 pC
     - 2.90 pC and 0.70 pC (sf_m20)
   * - reference_on_fall (own)
     - 1 %
     - 0.54 % to 0.66 % (ff_m20)
   * - autonomy (own)
     - 0.9 to 1.1
     - 1.22 to 1.50 (ss_m20), missed as before the divider changed

The hold bench's stop moves between corners with the netlist: on the netlist sized for 2.5 fF it ran at every corner, and on an earlier one it stopped at ff_m20. It is one of the time-step stops that ``signoff/pending`` keeps under ``atalaia:timestep``.
