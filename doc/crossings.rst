..
   ----------------------------------------------------------------------------
   crossings.rst   shortest benches at the corner crossings, agreement test
   ----------------------------------------------------------------------------

=======================================================
Benches at the corner crossings, and the agreement test
=======================================================

1 Runs
======

Before the corners count as closed, the shortest benches were run once outside CI at the crossings that the specification's ranges allow. The command is ``tclsh benches/onoff_monitor/crossings.tcl`` from the project root. It runs the benches with the tool's own ngspice runner, at the crossings in the table below, on the committed schematic netlist or on the netlist given with ``-netlist PATH``. The script stops with a non-zero exit before any bench if that file is missing or unreadable, or if its ``onoff_monitor`` subcircuit is absent or does not have the ports VDC VSS VCTR in that order, which is how every bench places it. ``low_rail.sp`` is a bench of its own for this run: the rail comes up to 1.55 V and holds, then goes to 2.6 V so that VCTR is high, falls at 50 mV/us to 1.55 V and holds.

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

The extracted monitor is written afresh from the layout of the same tree, and the run on it is repeated with one command:

.. code-block:: sh

   make layout && signoff extract signoff/onoff_monitor.toml onoff_monitor && \
       tclsh benches/onoff_monitor/crossings.tcl -netlist build/extracted/onoff_monitor.spice

The extraction is flat, with wiring capacitance and no wiring resistance, as the rows are judged in signoff. Its top cell keeps the name and port order of the schematic.

2 Results on the schematic
==========================

The figures below come from the run of ``tclsh benches/onoff_monitor/crossings.tcl`` on the committed schematic netlist at commit 4477934 (B = 15/2, one pair unit, the divider compensation sized for the layout's wiring), at reltol = 1e-4. The glitch figures are for 20 fF, the trip and low-rail figures for 500 fF. The rows are those of ``signoff/onoff_monitor.limits.toml``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - V_on (1.9 V to 2.5 V)
     - V_off
     - Hysteresis (0.25 V to 0.40 V)
     - Fast glitch peak (0.3 V max)
     - Slow glitch peak (0.3 V max)
   * - slow and cold
     - 2.089 V
     - 1.829 V
     - 0.260 V
     - 0.062 V
     - 0.038 V
   * - passives against slow transistors
     - 2.087 V
     - 1.826 V
     - 0.262 V
     - 0.062 V
     - 0.038 V
   * - passives against fast transistors
     - 1.977 V
     - 1.741 V
     - 0.236 V, missed
     - 0.031 V
     - 0.006 V

At the fast and hot crossing with the rail held at 1.55 V, below V_off, VCTR peaked at 1.2 mV while the rail came up, and the rail current was 117 nA. After VCTR had been high at 2.6 V, a fall at 50 mV/us to 1.55 V left VCTR at 9 nV.

The hysteresis with fast transistors and bcs passives is 14 mV short of 0.25 V, and every other figure is within its row. The schematic does not carry the divider's wiring capacitance, against which the compensation has been sized since the monitor was assembled (``doc/layout.rst``, section 9), so the rows are judged on the extraction in section 3 and no row was added to the configuration. The figures recorded in commit d58c840, on the netlist before that sizing (B = 8, two pair units), met every row at the same crossings with a hysteresis of 0.280 V to 0.371 V.

3 Results on the extracted monitor
==================================

The figures below come from the command of section 1 run on the tree of commit 8df1f22 (B = 8 from eight units against one, the divider's compensation of 13.0 fF), with ``ATALAIA_JOBS=3`` and the same loads and options as in section 2. The schematic of section 2 was not run again at that commit.

.. list-table::
   :header-rows: 1

   * - Crossing
     - V_on (1.9 V to 2.5 V)
     - V_off
     - Hysteresis (0.25 V to 0.40 V)
     - Fast glitch peak (0.3 V max)
     - Slow glitch peak (0.3 V max)
   * - slow and cold
     - 2.276 V
     - 1.951 V
     - 0.326 V
     - 0.157 V
     - 0.098 V
   * - passives against slow transistors
     - 2.265 V
     - 1.938 V
     - 0.326 V
     - 0.157 V
     - 0.098 V
   * - passives against fast transistors
     - 2.098 V
     - 1.688 V
     - 0.410 V, missed
     - 0.082 V
     - 0.014 V

At the fast and hot crossing with the rail held at 1.55 V, VCTR peaked at 2.9 mV while the rail came up, and the rail current was 117 nA. After VCTR had been high at 2.6 V, the fall to 1.55 V left VCTR at -39 nV.

The hysteresis with fast transistors and bcs passives at 85 C is 10 mV over 0.40 V, as the 1 V/ms row is at the 85 C corners of the specification (``signoff/pending``). Every other figure holds. The passives move V_on by 11 mV at slow and cold. On the extraction of commit 0adf478, whose compensation counted the tap's couplings to OFF and ON to VSS, the wcs passives had moved V_on by 73 mV there, and that move is gone with the tap on 3/7. The run of commit 4477934 gave a hysteresis of 0.328 V to 0.341 V here.

4 Agreement of the tool with the benches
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
