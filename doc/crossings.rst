..
   ----------------------------------------------------------------------------
   crossings.rst   shortest benches at the corner crossings, agreement test
   ----------------------------------------------------------------------------

=======================================================
Benches at the corner crossings, and the agreement test
=======================================================

1 Runs
======

Before the corners count as closed, the shortest benches were run once outside CI at the crossings that the specification's ranges allow. The command is ``tclsh benches/onoff_monitor/crossings.tcl`` from the project root. It runs the benches on the committed netlist with the tool's own ngspice runner, at the crossings in the table below. ``low_rail.sp`` is a bench of its own for this run: the rail comes up to 1.55 V and holds, then goes to 2.6 V so that VCTR is high, falls at 50 mV/us to 1.55 V and holds.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS section
     - Temperature
     - Resistors and capacitors
     - Benches
   * - slow and cold
     - mos_ss
     - -20 C
     - bcs
     - trip, glitch
   * - fast and hot at a low rail
     - mos_ff
     - 85 C
     - wcs
     - low_rail
   * - passives against slow transistors
     - mos_ss
     - -20 C
     - wcs
     - trip, glitch
   * - passives against fast transistors
     - mos_ff
     - 85 C
     - bcs
     - trip, glitch

The locked corners already pair slow transistors with bcs passives and fast ones with wcs. The last two rows take the other pairing.

2 Results
=========

The figures below come from the run of the command above on the committed netlist (B = 8, k = 3/7, the static power-on), at reltol = 1e-4. The glitch figures are for 20 fF, the trip and low-rail figures for 500 fF.

.. list-table::
   :header-rows: 1

   * - Crossing
     - V_on
     - V_off
     - Hysteresis
     - Fast glitch peak
     - Slow glitch peak
   * - slow and cold
     - 2.223 V
     - 1.943 V
     - 0.280 V
     - 0.058 V
     - 0.038 V
   * - passives against slow transistors
     - 2.220 V
     - 1.939 V
     - 0.281 V
     - 0.058 V
     - 0.038 V
   * - passives against fast transistors
     - 2.074 V
     - 1.704 V
     - 0.371 V
     - 0.029 V
     - 0.006 V

At the fast and hot crossing with the rail held at 1.55 V, below V_off, VCTR peaked at 1.2 mV while the rail came up, and the rail current was 104 nA. After VCTR had been high at 2.6 V, a fall at 50 mV/us to 1.55 V left VCTR at 9 nV.

Every row of the specification that these benches measure holds at the crossings, so none was added to the configuration. The passives move V_on by 3 mV at most, because the divider's capacitors and their compensation are of one kind and scale together. The earlier netlist (B = 4, 10 nA tail, the first output stage) met the same rows at the same crossings.

3 Agreement of the tool with the benches
========================================

``make agreement`` runs ``tests/agreement.test`` alone, and ``make unit`` runs it with the other suites. The test computes the static and the 1 V/ms V_on and hysteresis of the committed sizing afresh with the tool's equations, the rate term and the divider lag. It runs ``trip_static.sp`` and ``trip.sp`` on the committed netlist at tt, ss_m20 and ff_85 with 500 fF on VCTR, and compares the two. The limit is 20 % on each figure at each corner. The table below is the output of one run of ``make agreement`` on the committed sizing and netlist.

.. list-table::
   :header-rows: 1

   * - Corner and sweep
     - V_on, tool
     - V_on, bench
     - Difference
     - Hysteresis, tool
     - Hysteresis, bench
     - Difference
   * - tt, static
     - 2.1181 V
     - 2.1515 V
     - -1.6 %
     - 0.3137 V
     - 0.3062 V
     - +2.5 %
   * - ss_m20, static
     - 2.1550 V
     - 2.2154 V
     - -2.7 %
     - 0.2602 V
     - 0.2581 V
     - +0.8 %
   * - ff_85, static
     - 2.0876 V
     - 2.0753 V
     - +0.6 %
     - 0.3832 V
     - 0.3685 V
     - +4.0 %
   * - tt, 1 V/ms
     - 2.1184 V
     - 2.1546 V
     - -1.7 %
     - 0.3182 V
     - 0.3132 V
     - +1.6 %
   * - ss_m20, 1 V/ms
     - 2.1792 V
     - 2.2229 V
     - -2.0 %
     - 0.3037 V
     - 0.2800 V
     - +8.4 %
   * - ff_85, 1 V/ms
     - 2.0907 V
     - 2.0706 V
     - +1.0 %
     - 0.3934 V
     - 0.3651 V
     - +7.8 %

The largest difference is the 1 V/ms hysteresis at ss_m20, 8.4 % high, where the divider model puts the tap's error on the rising ramp at 24 mV of V_on and the bench at 9 mV. The static agreement at all 11 corners is in ``doc/sizing.rst``, section 3.

Two faults show that the test and the trip bench can fail. Both are patches applied to a copy by ``signoff run`` and were caught in ``signoff run --only faults``:

* ``f_doubled`` (``tests/faults/doubled_f.patch``) doubles F in the tool's equations, and ``make agreement`` then fails.
* ``mirror_ratio_one`` and ``mirror_ratio_one_static`` (``tests/faults/mirror_ratio_one.patch``) set the hysteresis mirror of the netlist to a ratio of 1. The trip bench then fails spec:hysteresis on the schematic (-0.004 V) and trip_static fails spec:hysteresis_static (-0.003 V), in the last full signoff run.
