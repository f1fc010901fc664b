..
   ----------------------------------------------------------------------------
   reference.rst   small reference and ready detector
   ----------------------------------------------------------------------------

=====================================
Small reference and ready detector
=====================================

1 Design
========

The monitor trips where k VDC crosses VREF, so VREF sets V_on. The reference is a self-biased loop of ``sg13_hv_nmos`` and ``sg13_hv_pmos`` devices only, drawn as the subcircuit ``reference`` of ``designs/onoff_monitor/onoff_monitor.spice``.

VREF is the gate-source voltage of the long diode MD, a string of ten W = 0.5 um, L = 15 um units. MD is held at a fixed inversion level, where the fall of its threshold with temperature and the rise of its n phi_t F(i_f) term cancel. That is the gate-source voltage plus a PTAT term of the plan, with the PTAT term inside the same device. The level is set by ratios alone. The weak-inversion pair M1 and M2 (M2 four times M1) puts phi_t ln 4 on node X. MR, a string of three units under the same gate as MD and in triode, must carry the loop current with that drop across it, which fixes the inversion level of MD through the ratio of the two strings. The PMOS mirror copies the loop current into the three branches and biases further copies through VBP. A fourth branch, MPT into the diode MT, gives VBT, from which the NMOS copies outside the reference (the comparator's tail, MF and the timer's MCN) take their bias, so that their drains, which follow the rail, do not pull VBN and VREF on a falling rail.

VREF - V_T0 is proportional to the MR-to-MD current ratio, so the mismatch of the PMOS copies that feed MD and MR moves VREF one for one. The mirror devices are therefore W = 2 um, L = 40 um, and the pair devices W = 8 um, L = 10 um.

KICK follows the rail up through a PMOS capacitor and pulls VBP down through a weak NMOS until VBN rises and discharges KICK through KD. On a slow rail KU, a copy of the current in a string of seven diode-connected PMOS, holds KICK up until then. The string draws under 1 nA at a 2.0 V rail.

The ready detector ``ref_ok`` is a timer rather than a current comparator. A 5 % difference of a weak-inversion current is under 2 mV of gate voltage, less than the mismatch of the copies, so a comparator could not place its threshold reliably. While the kick runs, EN is held at VSS and OKB at the rail. Afterwards MC, fed from the timer's own leg (MCN on VBT and the diode MCD), charges the MIM capacitor CT on EN, and OKB falls when EN passes the threshold of IN, a few hundred microseconds later. EP, through EL, then lifts EN, so OKB snaps. EN keeps its charge while the rail falls, so REF_OK holds during the load discharge, and the next kick clears it.

The table below lists the ports of the two subcircuits.

.. list-table::
   :header-rows: 1

   * - Port
     - Subcircuit
     - Description
   * - VDC, VSS
     - both
     - rail and ground
   * - VREF
     - reference
     - reference voltage, about 0.86 V at tt
   * - VBN
     - reference
     - gate of M1, for the M2 array and KD
   * - VBP
     - reference
     - gate of the PMOS mirror, for PMOS copies of the loop current
   * - VBT
     - both
     - gate of MT, for NMOS copies outside the reference
   * - KICK
     - both
     - high while the start-up runs
   * - REF_OK
     - ref_ok
     - asserted once the reference has settled
   * - EN, OKB
     - ref_ok
     - the timer node, which enables the comparator's tail, and REF_OK inverted

2 Sizing
========

The first cut comes from the tool, ``tool/atalaia predict designs/onoff_monitor/design.tcl``, which reads the extracted table and prints the steps below. It takes the L = 10 um rows of the table for the long strings.

.. list-table::
   :header-rows: 1

   * - Step
     - Value
   * - Flat inversion level of MD, V_T0 + n phi_t F(i_f) equal at -20 C and 85 C
     - 29.1
   * - VREF at tt, 27 C
     - 0.750 V
   * - I_SD for a 10 nA loop current
     - 0.344 nA
   * - MD units in series
     - 5.1
   * - I_SR / I_SD for that level with ln 4 on X
     - 2.64
   * - MR units in series
     - 1.9

The transistor-level temperature sweep at tt placed the flat point elsewhere. With the table's figures for 5 um wide devices, the model misplaces the flat level of the 0.5 um wide strings. MD was lengthened to ten units, to keep the loop current near 10 nA, and MR was set to three units, where VREF at tt moved by less than 5 mV from -20 C to 85 C. Three sizing steps followed on the bench:

1. M1 and M2 were lengthened from 2 um to 5 um, because their drain-induced barrier lowering made VREF move by 1 % between 1.5 V and 2.0 V of rail, and later to 10 um for their mismatch.
2. The PMOS mirror was lengthened from 10 um to 40 um. In quick Monte Carlo runs made while sizing, outside the project and not kept, the mirror was the largest contributor to the sigma of VREF, and the longer mirror lowered that sigma by about a third.
3. The ready detector's capacitor became a 0.8 pF MIM capacitor, because the loop settles in about 160 us after a 1 V/us step and REF_OK has to come later at every corner.

The tool's model of the cell (``atalaia::reference::predict``) solves the loop with the extracted table at each corner. It agrees with the bench within 5 % at tt, ss_m20 and ff_85, which ``tests/reference.test`` checks. Its temperature slope does not agree: it gives 35 mV of rise from -20 C to 85 C at tt where the bench gives 2 mV, and that case is kept as a listed miss.

3 Results
=========

The bench ``benches/onoff_monitor/reference.sp`` ramps the rail to 2.0 V at 1 V/ms, holds it, ramps to 3.3 V, drops it to 0 V, steps it to 2.0 V at 1 V/us, drops it to 1.5 V, raises it to 2.2 V and lets it fall at 50 mV/us. The figures below were made by ``signoff sim signoff/onoff_monitor.toml reference --schematic`` on the schematic, at every locked corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF at 2.0 V
     - Against tt
     - Rail current at 2.0 V
     - Rail current at 3.3 V
     - REF_OK on the 1 V/ms ramp
     - REF_OK after the step
     - Current at REF_OK
   * - tt
     - 0.8587 V
     - 0.00 %
     - 30.5 nA
     - 31.6 nA
     - 1.64 V
     - 267 us
     - 100.8 %
   * - tt_m20
     - 0.8554 V
     - -0.39 %
     - 24.9 nA
     - 24.5 nA
     - 1.81 V
     - 340 us
     - 99.7 %
   * - tt_85
     - 0.8579 V
     - -0.10 %
     - 37.6 nA
     - 38.7 nA
     - 1.49 V
     - 209 us
     - 101.7 %
   * - ss_m20
     - 0.8989 V
     - +4.68 %
     - 23.6 nA
     - 23.1 nA
     - 1.91 V
     - 359 us
     - 100.1 %
   * - ss_85
     - 0.8989 V
     - +4.68 %
     - 35.6 nA
     - 36.8 nA
     - 1.62 V
     - 280 us
     - 100.4 %
   * - ff_m20
     - 0.8078 V
     - -5.93 %
     - 24.7 nA
     - 25.9 nA
     - 1.63 V
     - 244 us
     - 101.7 %
   * - ff_85
     - 0.8129 V
     - -5.33 %
     - 39.6 nA
     - 40.8 nA
     - 1.44 V
     - 196 us
     - 99.0 %
   * - sf_m20
     - 0.8773 V
     - +2.16 %
     - 24.3 nA
     - 23.9 nA
     - 1.87 V
     - 364 us
     - 100.3 %
   * - sf_85
     - 0.8793 V
     - +2.40 %
     - 36.7 nA
     - 37.8 nA
     - 1.52 V
     - 223 us
     - 101.5 %
   * - fs_m20
     - 0.8324 V
     - -3.06 %
     - 25.6 nA
     - 25.1 nA
     - 1.75 V
     - 320 us
     - 100.5 %
   * - fs_85
     - 0.8352 V
     - -2.74 %
     - 38.5 nA
     - 39.6 nA
     - 1.47 V
     - 198 us
     - 102.0 %

The same run gives these figures at every corner: VREF settles within 1 % in 158 us to 170 us after the step, VREF at a 1.5 V rail lies within 0.41 % of its value at 2.0 V (0.33 % at ss_m20), REF_OK stays below 3 mV for 20 us after the step has passed 1.0 V, and REF_OK follows the falling rail within 1 uV.

The table below compares these results with the budgets of the plan.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Result
   * - VREF spread over the eleven corners
     - plus or minus 6 % of tt
     - +4.68 % (ss) to -5.93 % (ff_m20)
   * - Reference and ready detector at a 2.0 V rail
     - 80 nA
     - 39.6 nA at most (ff_85)
   * - VREF at a 1.5 V rail, ss_m20
     - within 1 % of settled
     - -0.33 %
   * - Loop current when REF_OK rises
     - within 5 % of settled
     - 99.0 % to 102.0 %

The spread meets its budget with 0.07 % to spare at ff_m20. VREF follows the threshold of the NMOS, and the process alone moves that threshold by about plus or minus 45 mV at one temperature (``doc/extraction.rst``), which the design cannot remove.

4 Mismatch
==========

The run ``signoff sim signoff/onoff_monitor.toml reference --schematic --corner tt --samples 40`` gives the figures below over 40 fixed-seed samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Range
     - Sigma
   * - VREF at 2.0 V
     - 0.8371 V to 0.8857 V
     - 13.0 mV (1.5 %)
   * - Rail current at 2.0 V
     - 27.6 nA to 35.9 nA
     - 2.2 nA
   * - Loop current when REF_OK rises
     - 99.7 % to 102.1 %
     - 0.46 %
   * - REF_OK on the 1 V/ms ramp
     - 1.59 V to 1.69 V
     - 25 mV

Referred to the rail through k (about 0.4 for this VREF), 13 mV of VREF becomes about 33 mV of V_on. The plan gives the reference and the divider 30 mV together, so the reference alone is over its share, and the v_on_sigma row will be judged on the whole monitor.

5 Limits of use
===============

A fast rise of the rail restarts the start-up kick through its coupling capacitor, and the kick clears the REF_OK timer, so REF_OK drops for a few hundred microseconds after a rise of more than about a threshold in a few microseconds. On a rail that rises at 1 V/ms REF_OK is asserted between 1.44 V and 1.91 V, and the monitor's V_on must lie above that at every corner.
