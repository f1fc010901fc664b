..
   ----------------------------------------------------------------------------
   benches.rst   benches of the on/off monitor and their checks
   ----------------------------------------------------------------------------

=============================
Benches of the on/off monitor
=============================

1 Benches
=========

The benches in ``benches/onoff_monitor/`` are plain ngspice decks. signoff supplies the models, the corner, ``{vdd}`` (3.3 V at every locked corner) and ``{cload}``, and reads every line ``name = number``. Each instantiates ``onoff_monitor`` with its ports VDC, VSS and VCTR. The table below lists the benches and the figures that the specification uses.

.. list-table::
   :header-rows: 1

   * - Bench
     - Stimulus
     - Figures
   * - ``trip.sp``
     - rail 0 V to vdd and back at 1 V/ms, 500 fF on VCTR
     - v_on, v_off, hysteresis (V); none when VCTR is high at a 1.5 V rail on the way up
   * - ``trip_static.sp``
     - a 1 V/ms triangle finds the trip points roughly; the rail then rises at 0.01 V/ms from 150 mV below that V_on for 200 mV, goes 300 mV above it, and falls at 0.01 V/ms from 150 mV above that V_off for 200 mV
     - v_on, v_off, hysteresis (V); none when VCTR is already high or low where a sweep starts
   * - ``supply.sp``
     - rail to 2.0 V from below, to 3.3 V, back to 2.0 V, each held 1 ms
     - i_rail_2v0, the larger of the two 2.0 V figures, and i_rail_3v3 (nA)
   * - ``glitch.sp``
     - V_on found at 1 V/ms; then 0 V to V_on - 50 mV at 1 V/us, held 100 us; then at 1 V/ms
     - vctr_peak_fast, vctr_peak_slow (V), each over its whole run
   * - ``turnoff.sp``
     - V_off found at 1 V/ms; then vdd falling at 50 mV/us
     - t_off (us), from the rail crossing V_off to VCTR below half the rail, and v_off_ramp, that V_off
   * - ``reference.sp``
     - see ``doc/reference.rst``
     - reference figures, no specification row

``glitch.sp`` also prints two figures of the project's own for the release of the comparator: vctr_peak_fast_long, the peak of VCTR when the fast ramp is held for 1 ms, past the rise of REF_OK, and vctr_after_rise, VCTR after the rail is then raised 350 mV.

2 Second measurements
=====================

Each bench was run once at tt outside signoff, with the committed netlist, and one figure of each was measured a second way. The table below gives the results.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Second measurement
     - Result
   * - v_on, v_off
     - 2.3180 V, 2.0072 V
     - the same run's waveform written out and the crossing of VCTR through half the rail found by linear interpolation outside ngspice
     - 2.3180 V, 2.0072 V
   * - v_on, v_off
     - 2.3180 V, 2.0072 V
     - a ten times slower ramp (0.1 V/ms)
     - 2.2744 V, 2.0344 V
   * - i_rail_2v0
     - 39.26 nA
     - operating point at 2.0 V with the latch off: reference 3 x 10.23 nA, tail 8.04 nA, output sink 0.52 nA, divider 0.01 nA
     - 39.26 nA (sum of branches and the rail source alike)
   * - t_off
     - 23.84 us (with an earlier bench that rose at 1 V/ms; 26.49 us now)
     - VCTR crossing 90 %, 50 % and 10 % of the rail after the same rail crossing, on that earlier stimulus
     - 24.08 us, 24.32 us, 24.46 us

The rows above were measured on an earlier netlist (B = 4, 10 nA tail). On it the ten times slower ramp moved V_on down by 44 mV and V_off up by 27 mV, because the latch switched late at nanoamperes. That rate-dependent part is why the static rows exist.

The trip_static bench was checked on the committed netlist at tt by halving its sweep to 0.005 V/ms (``.param sweep = 5``). The table below gives both runs.

.. list-table::
   :header-rows: 1

   * - Sweep
     - V_on
     - V_off
     - Hysteresis
   * - 0.01 V/ms
     - 2.1519 V
     - 1.8456 V
     - 0.3063 V
   * - 0.005 V/ms
     - 2.1541 V
     - 1.8464 V
     - 0.3077 V

V_off moves by 0.8 mV, inside the 2 mV of the bench's definition, but V_on moves up by 2.2 mV. The move is upward on the slower sweep, so it is not the latch, which decides late on a faster one. The divider's tap follows its capacitive ratio at the faster sweep and its diode ratio at the slower one, and at tt the two differ by about a millivolt at the pair's input. The miss is listed in ``signoff/pending`` (``atalaia:trip_static_rate``).

The 0.01 V/ms sweep read the hysteresis up to 20 mV off at ngspice's default reltol of 1e-3, and two runs stopped on a too-small time step. Every bench therefore runs at reltol = 1e-4, in signoff and in the tool alike.

3 Results on the schematic
==========================

The table gives each row's worst figure over the corners, from the run of ``signoff run signoff/onoff_monitor.toml`` on the committed netlist (B = 8, 50 nA tail, k = 3/7).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Range over the corners
     - Worst, at
   * - hysteresis
     - 0.25 V to 0.40 V
     - 0.272 V to 0.373 V
     - 0.272 V, ff_m20
   * - v_on
     - 1.9 V to 2.5 V
     - 2.014 V to 2.280 V
     - 2.014 V, ff_m20
   * - hysteresis_static
     - 0.25 V to 0.40 V
     - 0.255 V to 0.377 V
     - 0.255 V, ff_m20
   * - v_on_static
     - 1.9 V to 2.5 V
     - 2.006 V to 2.286 V
     - 2.006 V, ff_m20
   * - rail_current_2v0
     - 300 nA or less
     - 55.4 nA to 130.9 nA
     - 130.9 nA, ff_85
   * - v_on_sigma
     - 60 mV or less
     - 40 samples at tt
     - 33.3 mV
   * - glitch_fast_ramp
     - 0.3 V or less
     - 0.002 V to 0.059 V
     - 0.059 V, ss_m20, 20 fF
   * - glitch_slow_ramp
     - 0.3 V or less
     - 0.001 V to 0.038 V
     - 0.038 V, ss_m20, 20 fF
   * - turnoff_delay (stretch)
     - 2 us or less
     - 5.07 us to 7.02 us
     - 7.02 us, ff_m20
   * - rail_current_3v3 (stretch)
     - 500 nA or less
     - 80.9 nA to 149.8 nA
     - 149.8 nA, ff_85

Every binding row is met on the schematic, the static rows included. signoff still holds each row open, because the monitor has no layout. The turn-off on a 50 mV/us fall now ends 5 us to 7 us after the rail passes V_off at every corner, where the earlier monitor did not turn off at the cold corners before the rail collapsed. The stretch row's 2 us is still missed, because VREF sags on the fall (``atalaia:reference_on_fall``).

4 Slow turn-off of the earlier monitor
======================================

Probes of the earlier netlist on a 1 V/ms ramp at tt showed where the time went. The latch decided at 2.3267 V, Q rose 0.7 us later, and VCTR crossed half the rail 28 us after the latch, because N10, the gate of the pull-down, fell through a 0.5 nA sink while the pull-up was already on. The output stage was therefore redrawn around a node driven both ways by copies of the load currents, with break-before-make gates (``designs/onoff_monitor/onoff_monitor.spice``, section Push-pull output stage). On the 50 mV/us fall, VREF still moves, and the reference alone showed three causes at tt: the drains of the M2 array on VBP (+1.2 mV and -2.3 mV on 1 V/ms ramps, cut to +0.3 mV and -0.5 mV by the cascode MK), the kick capacitor CK, and the timer's MC on VBP (-33 mV at 50 mV/us, -11 mV with MC taken off, in a copy of the netlist).
