..
   ----------------------------------------------------------------------------
   crossings.rst   shortest benches at the corner crossings, agreement test
   ----------------------------------------------------------------------------

=======================================================
Benches at the corner crossings, and the agreement test
=======================================================

1 Runs
======

The runs in this document were made on the earlier netlist (B = 4, 10 nA tail, the first output stage) and have not been repeated on the committed one, so the corners are not closed for it. The static agreement of the committed design at all 11 corners is in ``doc/sizing.rst``, section 3.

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

The figures below come from the one run of the command above with the committed netlist. The glitch figures are for 20 fF, the trip and low-rail figures for 500 fF.

.. list-table::
   :header-rows: 1

   * - Crossing
     - V_on
     - V_off
     - Hysteresis
     - Fast glitch peak
     - Slow glitch peak
   * - slow and cold
     - 2.406 V
     - 2.119 V
     - 0.288 V
     - 0.057 V
     - 0.037 V
   * - passives against slow transistors
     - 2.402 V
     - 2.120 V
     - 0.282 V
     - 0.057 V
     - 0.037 V
   * - passives against fast transistors
     - 2.212 V
     - 1.872 V
     - 0.340 V
     - 0.041 V
     - 0.014 V

At the fast and hot crossing with the rail held at 1.55 V, below V_off, VCTR peaked at 0.014 V while the rail came up, and the rail current was 50.6 nA. After VCTR had been high at 2.6 V, a fall at 50 mV/us to 1.55 V left VCTR at 0.6 uV.

Every row of the specification holds at these crossings, so none was added to the configuration. The passives move V_on by 4 mV at most, because the divider's capacitors and their compensation are of one kind and scale together.

3 Agreement of the tool with the trip bench
===========================================

``make agreement`` runs ``tests/agreement.test`` alone; ``make unit`` runs it with the other suites. The test computes V_on and the hysteresis of the committed sizing afresh with the tool's equations and the divider lag, runs ``trip.sp`` on the committed netlist at tt, ss_m20 and ff_85 with 500 fF on VCTR, and compares the two. The limit is 20 % on each figure at each corner. The table below is the output of one run of ``make agreement`` on the committed sizing and netlist; it took 21 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_on, tool
     - V_on, bench
     - Difference
     - Hysteresis, tool
     - Hysteresis, bench
     - Difference
   * - tt
     - 2.2511 V
     - 2.3180 V
     - -2.9 %
     - 0.3044 V
     - 0.3108 V
     - -2.1 %
   * - ss_m20
     - 2.3313 V
     - 2.4061 V
     - -3.1 %
     - 0.3130 V
     - 0.2876 V
     - +8.9 %
   * - ff_85
     - 2.2084 V
     - 2.2112 V
     - -0.1 %
     - 0.3537 V
     - 0.3393 V
     - +4.3 %

The tool places V_on 3 % low at tt and ss_m20. The bench ramps at 1 V/ms, and the latch runs at 10 nA, so it switches a little after the static trip point; ``doc/benches.rst`` gives the same rate effect from a slower ramp. The hysteresis is predicted high at ss_m20 by 8.9 %, the largest difference of the six.

Two faults show that the test and the trip bench can fail. Both are patches applied to a copy by ``signoff run`` and were caught in ``signoff run --only faults``:

* ``f_doubled`` (``tests/faults/doubled_f.patch``) doubles F in the tool's equations, and ``make agreement`` then fails.
* ``mirror_ratio_one`` (``tests/faults/mirror_ratio_one.patch``) sets the hysteresis mirror of the netlist to a ratio of 1, and the trip bench then fails spec:hysteresis on the schematic.
