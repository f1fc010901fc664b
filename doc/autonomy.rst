..
   ----------------------------------------------------------------------------
   autonomy.rst   autonomy of the tag from the monitor's hysteresis
   ----------------------------------------------------------------------------

=========================
Autonomy of the tag
=========================

1 Design
========

While VCTR is asserted, the load runs from the storage capacitor alone. The rail falls from V_on to V_off, so the tag works for

    t = C_S (V_on - V_off) / I_L

(equation 12 of 'RF-Powered Integrated Temperature Sensor', section 2.5). The document chooses 300 mV of hysteresis because it gives 6 us on a 200 pF storage capacitor, long enough to send the temperature to the reader (section 3.4). With the load current of 10 uA taken here, the same figures hold.

The tool solves equation 12 for any one of its four terms (``atalaia::equations::autonomy``, or ``tool/atalaia autonomy`` on the command line).

2 The document's argument
=========================

The table below gives the argument as reproduced by the tool and by an ngspice transient of 200 pF discharged by an ideal 10 uA current source. The transient deck is ``tests/cases/autonomy.sp``. It starts the rail at 2.3 V and measures the time between the falls through 2.2 V and 1.9 V.

.. list-table::
   :header-rows: 1

   * - Source
     - Command
     - Autonomy
   * - Tool
     - ``tool/atalaia autonomy capacitance 200p swing 0.3 current 10u``
     - 6 us (``time = 6e-06``)
   * - ngspice transient
     - test ``equations-autonomy-6`` in ``tests/equations.test``
     - 6.000 us

The test requires the two to agree within 2 %, and a case just past 2 % in each sense fails (``equations-autonomy-7``).

3 Autonomy of the hand design
=============================

The hysteresis predicted for the hand design of ``designs/onoff_monitor/design.tcl`` by ``tool/atalaia predict designs/onoff_monitor/design.tcl`` spans the corners as below. The autonomy is for 200 pF and 10 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Predicted hysteresis
     - Autonomy
   * - ff_m20 (least)
     - 0.2623 V
     - 5.25 us
   * - tt
     - 0.3188 V
     - 6.38 us
   * - ss_85 (greatest)
     - 0.3922 V
     - 7.84 us

These figures come from the trip equations and the extracted device table only. The divider lag, the reference's spread and mismatch are not in them yet, and no transistor-level monitor has been simulated.

4 Autonomy of the monitor on the storage rail
=============================================

``benches/onoff_monitor/storage.sp`` puts the monitor on a 200 pF rail charged at 2 uA, with a 10 uA load switched on by VCTR. It prints the time VCTR stays high (autonomy_us) and its ratio to 200 pF times the static hysteresis over 10 uA (autonomy_ratio), with the static hysteresis swept in the same deck. The own row ``autonomy`` of ``signoff/onoff_monitor.toml`` holds the ratio within 0.9 to 1.1.

The bench's figures were checked once at tt on its first version, which took its cycle from the first charge of the rail. The waveform of the discharge run was written out and integrated outside ngspice, as the table below gives.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second measurement
   * - charge through the falling VCTR edge
     - 0.6645 pC
     - 0.6610 pC
   * - autonomy
     - 25.3658 us
     - 25.3657 us
   * - autonomy ratio
     - 4.1475
     - 4.1476 (25.366 us over 6.116 us)

Over the same discharge the load drew 253.66 pC and the monitor 3.71 pC, which together equal 200 pF times the rail's fall of 1.287 V (257.36 pC). By hand, 200 pF times 1.287 V over 10 uA is 25.74 us, and over the mean current of 10.15 uA it is 25.37 us, as the bench measured.

The ratio of 4.1 on that first cycle has two causes. VCTR first rises only when the ready detector releases the comparator, with the rail near 3 V rather than at V_on, so the bench now takes its figures from the second cycle. The turn-off on the 50 mV/us discharge also comes 120 mV to 260 mV below the static V_off (t_off of about 3 us), and that part remains until the turn-off is well under a microsecond (``signoff/pending``).

On the committed netlist, with the tail boost and VBT of ``doc/benches.rst`` (sections 6 and 8), the last ``signoff run`` gave a ratio of 1.22 (ff_85) to 1.51 (ss_m20). At tt the bench's V_on is 2.1839 V and its V_off 1.7594 V, and 200 pF times the 0.4245 V between them over 10.1 uA (the load and the monitor) is 8.41 us, against the bench's 8.336 us. The table below gives the attempts.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Autonomy ratio over the corners
   * - timer on its own leg, MK narrowed, MF below its switch
     - 1.30 (ff_85) to 1.79 (ss_m20)
   * - tail doubled (turnoff probe at tt only, 2.2 us against 3.1 us)
     - not run
   * - boost of three MOS units (1.5 pF), tail on VBN
     - 1.20 to 1.48 (ss_m20)
   * - boost of two MOS units (1 pF), tail and timer on VBT (committed)
     - 1.22 (ff_85) to 1.51 (ss_m20)

The ratio is the static hysteresis plus the two overshoots, over the static hysteresis. On the storage rail V_on comes 28 mV to 43 mV above the static one, a lag of 2.8 us to 4.3 us at the 10 mV/us charge, and V_off 60 mV to 97 mV below the static one, 1.2 us to 1.9 us at 50 mV/us. Within 10 %, the two together must stay under 25 mV to 37 mV (a tenth of 0.25 V to 0.37 V), so each lag must drop three to four times. The latch's lag follows the slow-passage law, in which a lag falls as the branch current to the power 2/3, so this needs six to eight times the tail current on both edges. On the fall the boost supplies current from the rail's own slope, but on the 10 mV/us charge that would take several picofarads per extra 50 nA, and a static tail of 300 nA to 400 nA is over the 300 nA row at 2.0 V. The row therefore stays open in ``signoff/pending`` with its best figure.
