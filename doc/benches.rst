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
     - a 1 V/ms triangle finds the trip points roughly; the rail then rises at 0.01 V/ms from 150 mV below that V_on to 150 mV above it, goes 300 mV above it, and falls at 0.01 V/ms from 150 mV above that V_off to 150 mV below it
     - v_on, v_off, hysteresis (V); none when VCTR is already high or low where a sweep starts, or switches only after a sweep has ended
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
   * - ``storage.sp``
     - rail on 200 pF charged at 2 uA, 10 uA load while VCTR is high; figures from the second cycle
     - charge_on_pc, charge_off_pc (pC), autonomy_us, autonomy_ratio, and the static sweep's figures
   * - ``reference_fall.sp``
     - V_off found at 1 V/ms; rail at 1 V/us to vdd, held 1 ms, falling at 50 mV/us; then held at that V_off
     - vref_fall, vref_settled (V), vref_fall_error_pct
   * - ``startup.sp``
     - rail from 0 V at 0.01 V/ms to 2.6 V, then a static sweep
     - v_on_startup, v_on_static, v_on_excess (V)
   * - ``trip_wells.sp``
     - as ``trip.sp``, with the kit's junction model on every inner node of the divider
     - v_on, v_off, hysteresis (V)
   * - ``hold.sp``
     - rail on 200 pF at 1 V/ms to vdd, held 200 ms, down at 1 V/ms to 1.0 V; first the triangle of ``trip.sp``
     - vctr_held_min, vctr_falls, hysteresis_hold (V), v_off_shift (V); section 9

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
     - 2.1516 V
     - 1.8454 V
     - 0.3062 V
   * - 0.005 V/ms
     - 2.1536 V
     - 1.8462 V
     - 0.3074 V

V_off moves by 0.9 mV, inside the 2 mV of the bench's definition, but V_on moves up by 2.1 mV. The move is upward on the slower sweep, so it is not the latch, which decides late on a faster one. The divider's tap follows its capacitive ratio at the faster sweep and its diode ratio at the slower one, and at tt the two differ by about a millivolt at the pair's input. The miss is listed in ``signoff/pending`` (``atalaia:trip_static_rate``).

On the extracted monitor the sweep window was first 200 mV wide, starting 150 mV below the 1 V/ms V_on. At 85 C the extraction's 1 V/ms V_on lies up to 70 mV below its static one, so VCTR rose only on the 1 V/ms ramp after the window and the bench read that crossing as static. The window now spans 150 mV on either side, in ``trip_static.sp``, ``storage.sp`` and ``startup.sp``, and a crossing after a sweep has ended gives no figure. On the B = 8 monitor (commit aef4c84) the static V_on at tt_85 fell from 2.199 V to 2.186 V with the wider window, and the static hysteresis at the 85 C corners went from between 0.383 V and 0.391 V to between 0.371 V and 0.377 V.

The bench approaches each sweep at 1 V/ms, so the divider's tap enters it at its capacitive ratio. A continuous 0.01 V/ms triangle, 0 V to 2.6 V and down to 1.6 V, was run as a second check on the extraction of the same commit, in ngspice on copies of the signoff decks. The table below gives both.

.. list-table::
   :header-rows: 1

   * - Corner
     - trip_static.sp: V_on, V_off, hysteresis
     - continuous triangle: V_on, V_off, hysteresis
   * - tt
     - 2.0998 V, 1.8269 V, 0.2730 V
     - 2.1199 V, 1.8607 V, 0.2592 V (20 us steps)
   * - ff_m20
     - 1.9542 V, 1.7039 V, 0.2502 V
     - 1.9568 V, 1.7638 V, 0.1930 V
   * - ff_85
     - 2.0777 V, 1.7064 V, 0.3714 V
     - 2.0775 V, 1.7064 V, 0.3711 V
   * - sf_85
     - 2.2360 V, 1.8595 V, 0.3766 V
     - 2.2362 V, 1.8595 V, 0.3767 V

At 85 C the two agree within 0.3 mV. At -20 C they do not: V_off on the triangle lies 60 mV higher, and at 0.005 V/ms it rises another 14.6 mV (hysteresis 0.1823 V), so no sweep of this length is static there. The divider's elements carry picoamperes at -20 C, and its tap relaxes from the capacitive ratio toward the diode ratio over hundreds of milliseconds. Its couplings to OFF and ON (10.5 fF) add a kick at each latch flip; with them removed from the triangle's netlist the hysteresis at ff_m20 was 0.2334 V. The static row as signoff measured it was met, but the monitor's trip points were not static at 0.01 V/ms on that extraction at the cold corners, and the static hysteresis there on a slow rail was well under 0.25 V. A DC sweep of the rail gave no usable trip points, because the ready detector's timer and the start-up have no DC meaning. The first triangle at ff_m20 with 20 us steps stopped on a too-small time step at ON, and 50 us steps ran (``atalaia:timestep``).

The cause was the divider's compensation, which counted the tap's couplings to OFF and ON to VSS although both nodes follow the rail until V_on, so the tap sat at 0.441 of the rail on a ramp against its diode ratio of 3/7 (``doc/layout.rst``, section 9). With those couplings counted to the rail (commit 8df1f22), the same check gives the figures in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - trip_static.sp: V_on, V_off, hysteresis
     - continuous triangle: V_on, V_off, hysteresis
   * - tt
     - 2.1669 V, 1.8463 V, 0.3206 V
     - 2.1665 V, 1.8480 V, 0.3186 V
   * - ff_m20
     - 2.0371 V, 1.7671 V, 0.2700 V
     - 2.0355 V, 1.7534 V, 0.2820 V
   * - sf_m20
     - 2.1892 V, 1.9190 V, 0.2703 V
     - 2.1928 V, 1.9159 V, 0.2770 V

V_on agrees within 4 mV and V_off within 14 mV, and the triangle's hysteresis is the larger at -20 C.

The 0.01 V/ms sweep read the hysteresis up to 20 mV off at ngspice's default reltol of 1e-3, and two runs stopped on a too-small time step. Every bench therefore runs at reltol = 1e-4, in signoff and in the tool alike. The time-step stops are not cured by it everywhere: on the netlist before the last change of the reference, the slow sweep of the B = 1 fault stopped at tt_m20, and with Gear integration added the trip_static run at sf_m20 and the storage runs at ff_m20 and one more corner stopped. The last signoff run, on the committed netlist at reltol = 1e-4 alone, completed every run (``atalaia:timestep``).

3 Results on the schematic
==========================

The table gives each row's worst figure over the corners, from the run of ``signoff run signoff/onoff_monitor.toml`` on the committed netlist (B = 8, 50 nA tail with a 1 pF boost, k = 3/7, the tail and the timer on VBT, the static power-on of section 7). The glitch rows come from ``signoff sim signoff/onoff_monitor.toml glitch --schematic`` after trtol = 1 was added to the glitch bench, because that run's first sweep at sf_m20 with 500 fF stopped on a too-small time step.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Range over the corners
     - Worst, at
   * - hysteresis
     - 0.25 V to 0.40 V
     - 0.269 V to 0.373 V
     - 0.269 V, ff_m20
   * - v_on
     - 1.9 V to 2.5 V
     - 2.012 V to 2.279 V
     - 2.012 V, ff_m20
   * - hysteresis_static
     - 0.25 V to 0.40 V
     - 0.255 V to 0.377 V
     - 0.255 V, ff_m20
   * - v_on_static
     - 1.9 V to 2.5 V
     - 2.006 V to 2.285 V
     - 2.006 V, ff_m20
   * - rail_current_2v0
     - 300 nA or less
     - 70.1 nA to 157.2 nA
     - 157.2 nA, ff_85
   * - v_on_sigma
     - 60 mV or less
     - 40 samples at tt
     - 37.1 mV
   * - glitch_fast_ramp
     - 0.3 V or less
     - 0.002 V to 0.062 V
     - 0.062 V, ss_m20, 20 fF
   * - glitch_slow_ramp
     - 0.3 V or less
     - 0.001 V to 0.038 V
     - 0.038 V, ss_m20, 20 fF
   * - turnoff_delay (stretch)
     - 2 us or less
     - 1.31 us to 1.90 us
     - 1.90 us, ss_m20
   * - rail_current_3v3 (stretch)
     - 500 nA or less
     - 95.7 nA to 185.8 nA
     - 185.8 nA, ff_85

Every binding row is met on the schematic, the static rows included. signoff still holds each row open, because the monitor has no layout. The turn-off on a 50 mV/us fall now ends 1.3 us to 1.9 us after the rail passes V_off, so the stretch row is met at every corner (section 6), where the earlier monitor did not turn off at the cold corners before the rail collapsed. The own rows of ``signoff/onoff_monitor.toml`` for the storage rail, the reference on the fall, the slow start-up and the divider's wells are judged in the same run, and those that fail stand in ``signoff/pending``.

4 Slow turn-off of the earlier monitor
======================================

Probes of the earlier netlist on a 1 V/ms ramp at tt showed where the time went. The latch decided at 2.3267 V, Q rose 0.7 us later, and VCTR crossed half the rail 28 us after the latch, because N10, the gate of the pull-down, fell through a 0.5 nA sink while the pull-up was already on. The output stage was therefore redrawn around a node driven both ways by copies of the load currents, with break-before-make gates (``designs/onoff_monitor/onoff_monitor.spice``, section Push-pull output stage). On the 50 mV/us fall, VREF still moves, and the reference alone showed three causes at tt: the drains of the M2 array on VBP (+1.2 mV and -2.3 mV on 1 V/ms ramps, cut to +0.3 mV and -0.5 mV by the cascode MK), the kick capacitor CK, and the timer's MC on VBP (-33 mV at 50 mV/us, -11 mV with MC taken off, in a copy of the netlist).

5 Divider well junctions
========================

The n-well of every divider element sits on an inner node of the stack, and neither PSP nor Magic's extraction carries its junction to the substrate. The kit has no plain n-well junction model, so ``trip_wells.sp`` uses the nearest one, ddnwpsub (the isolation well's outer junction), with the area and perimeter of one element's well (12.22 um by 2.24 um with its tie). That gives 21.2 fF at 0 V and 15.6 fF at 1 V of reverse bias at 27 C. The table below compares the two trip benches on the netlist before the redesign of the timer leg, run directly in ngspice at reltol = 1e-4.

.. list-table::
   :header-rows: 1

   * - Corner
     - trip.sp V_on, hysteresis
     - trip_wells.sp V_on, hysteresis
   * - tt
     - 2.156 V, 0.315 V
     - 2.448 V, 0.632 V
   * - ss_m20
     - 2.225 V, 0.283 V
     - 2.556 V, 0.341 V
   * - ff_85
     - 2.072 V, 0.367 V
     - 2.248 V, 0.592 V

The wells pull the tap about 5 % of the rail low on the way up, as a capacitive ladder predicts, and both windows are lost. Two remedies were tried on copies of the netlist. A capacitor from each inner node to VDC sized to balance its well (186 fF in all), and a larger compensating capacitor at the tap alone (54.6 fF against 5.1 fF), each held the figures within 28 mV with the wells added. Without the wells each over-corrects, to a V_on of 1.92 V and a hysteresis of 0.04 V to 0.06 V at tt. A compensation is therefore right only if every bench carries the wells, and the junction model is a stand-in. The rows ``hysteresis_wells`` and ``v_on_wells`` stay open in ``signoff/pending``.

6 Turn-off on the load discharge
================================

On the 50 mV/us fall the latch decides late and the output stage then takes a further 0.9 us. Probed at tt before the boost, the latch nodes crossed 1.96 us after the rail passed the static V_off and VCTR 2.86 us after it, while VREF sagged 10.6 mV. The comparator therefore has two additions. CB, a MOS capacitor from TAIL to the rail, adds 50 nA to the tail at 50 mV/us while the rail falls. The tail and the timer leg take their bias from VBT, a leg of their own in the reference, so that their couplings no longer pull VBN and VREF (section 8).

The first attempts were timed at tt on a 50 mV/us fall from 3.0 V, held 2 ms, from the rail crossing the static V_off (1.8456 V) to VCTR below half the rail, in copies of the netlist. signoff's turnoff bench times it from the 1 V/ms V_off instead, over every corner. The table below gives the attempts.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Probe at tt
     - turnoff bench over the corners
   * - timer fed from VBP, as before the redesign
     - not run
     - 5.1 us to 7.0 us
   * - timer on its own leg
     - 3.1 us
     - 2.4 us to 4.3 us (ss_m20)
   * - the same, with MK narrowed and MF below its switch
     - 2.86 us
     - 2.1 us to 3.8 us (ss_m20)
   * - the same, and CON reduced to a minimum device
     - 3.05 us
     - not run
   * - the same as the second, with the tail doubled to ten units
     - 2.2 us
     - not run
   * - the third, with a MIM capacitor of 0.5 pF, 1 pF or 2 pF from TAIL to the rail
     - 2.14 us, 1.80 us, 1.46 us
     - not run
   * - the third, with one, two or three MOS units of 0.5 pF from TAIL to the rail
     - not run
     - 1.69 us to 2.55 us, 1.48 us to 2.09 us, 1.35 us to 1.83 us (ss_m20 each)
   * - two MOS units, with the tail and the timer on VBT (committed)
     - not run
     - 1.31 us to 1.90 us (ss_m20)

Doubling the tail would add about 50 nA at tt and 70 nA at ff_85 to the rail current and exceed the comparator's 80 nA budget line. The boost costs no static current. On a rising rail it takes as much current from the tail as it adds on a fall, 10 nA per pF at the 10 mV/us charge of the storage bench, so the rising VCTR edge is slower there and draws more charge from the rail. Three units met the stretch row before VBT was split from VBN but took charge_on_edge to 3.24 pC at sf_m20, against 3 pC. Two units give 2.96 pC (sf_m20), and with VBT the stretch row is met at every corner.

7 Power-on on a slow rail
=========================

On a rail rising at 0.01 V/ms the kick capacitor CK couples less current into KICK than KD leaks at 85 C, so the kick did not fire. With the redrawn output stage, OKB and N1, held only by capacitors, then drifted low, and VCTR followed the rail from 0.16 V to 0.22 V at tt_85, ff_85, sf_85 and fs_85 (startup bench). The power-on state is now static. KU, a copy of the current in a string of seven diode-connected PMOS, holds KICK up until the running reference pulls it down through KD. IP takes its gate from EN, so OKB is EN inverted. EP, fed through EL from the timer leg, lifts EN once OKB starts to fall, so OKB snaps. The table below gives the start-up runs at 0.01 V/ms with 20 fF on VCTR, made in ngspice on a copy of the netlist with KU, the string and IP on EN, before EP and EL were added.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference starts
     - REF_OK rises
     - VCTR first high
     - VCTR peak below 1.9 V
   * - ff_85
     - 0.926 V
     - 0.931 V
     - 2.076 V
     - 4.1 mV
   * - tt_85
     - 0.976 V
     - 0.982 V
     - 2.184 V
     - 4.6 mV
   * - sf_85
     - 0.723 V
     - 0.733 V
     - 2.233 V
     - 10.2 mV
   * - fs_85
     - 1.247 V
     - 1.252 V
     - 2.131 V
     - 2.1 mV
   * - ss_85
     - 1.041 V
     - 1.053 V
     - 2.286 V
     - 5.4 mV
   * - ss_m20
     - 1.033 V
     - 1.066 V
     - 2.217 V
     - 22.5 mV
   * - tt
     - 0.848 V
     - 0.884 V
     - 2.158 V
     - 6.7 mV

With EP and EL added, the same run at ff_85 gave VCTR high at 2.075 V and REF_OK at 0.931 V, and signoff's startup bench holds the first rise of VCTR within -0.3 mV and +6.8 mV of the static V_on at every corner. The string costs 9.4 nA at a 3.3 V rail at ff_85. After a step of the rail to 3.3 V at tt the monitor draws 120 pC more than its settled current while REF_OK sets, against 191 pC before the change (``atalaia:ready_charge``).

8 Reference on the load discharge
=================================

On the 50 mV/us fall VREF drops below its settled value because devices whose drains follow the rail couple into the reference's nodes. Each load was taken off in turn at ff_m20, the corner that bound, by driving its gate from an ideal copy of the node in a copy of the netlist (two MOS units of boost, before VBT). The reference alone was run on the same fall. The table below gives VREF's error as the rail passes V_off, against its settled value there.

.. list-table::
   :header-rows: 1

   * - Copy of the netlist
     - VREF error at ff_m20
   * - as it was
     - 1.30 %
   * - timer's MCN on an ideal copy of VBN
     - 1.08 %
   * - pair's M1 on an ideal copy of VREF
     - 0.95 %
   * - tail units and MF on an ideal copy of VBN
     - 1.09 %
   * - KD on an ideal copy of VBN
     - 1.30 %
   * - boost taken off
     - 1.27 %
   * - MCN of 2 um by 2.5 um instead of 8 um by 10 um
     - 1.14 %
   * - the reference alone
     - 0.49 %
   * - MPT and MT added, the tail, MF and MCN on VBT (committed)
     - 0.83 %

The drains of MCN (on MG, a diode to the rail) and of the tail (on TAIL, which follows the tap) move with the rail, so they are now biased from VBT, a copy of the VBN leg, and their couplings move VBT alone. The remaining error is the reference's own and the pair's gate on VREF. signoff's reference_fall bench gives 0.67 % (ss_85) to 0.83 % (ff_m20) over the corners, and the own row reference_on_fall is met. The leg adds about 10 nA to the rail current at 2.0 V.

9 VCTR held at the top of the rail
==================================

The ready detector is a timer, and once the monitor has turned on, the rail can go on rising to vdd, stay there for as long as the shunt limiter holds it, and come back down. VCTR must stay high through all of this and fall once, at V_off. ``hold.sp`` drives the rail as it is used: the 200 pF storage capacitor, fed through 10 kOhm from a source that rises at 1 V/ms to vdd, holds 200 ms and falls at 1 V/ms to a 1.0 V rail. The hold is long because the divider's tap settles from the ratio that it follows on the ramp to its diode ratio of 3/7 while the rail stays at vdd. At ss_m20 the tap's ratio is 0.4310 after 50 ms, 0.4287 after 100 ms and 0.4284 after 150 ms, and at ff_m20, sf_m20 and tt_85 it is settled within 50 ms. A first run on the stiff 1 V/ms triangle of ``trip.sp`` gives v_off_trip at the same corner. The figures and their rows are listed in the table below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Row
     - Limit
   * - vctr_held_min
     - least of VCTR over the rail, from 10 us after V_on until the falling rail is 20 mV above V_off
     - vctr_held
     - 0.9 or more
   * - vctr_falls
     - falls of VCTR through half the rail after V_on, down to the 1.0 V rail
     - vctr_falls_held
     - exactly 1
   * - hysteresis_hold
     - V_on less V_off, each the rail where VCTR crosses half the rail in the held run
     - hysteresis_held
     - 0.25 V to 0.40 V, as the hysteresis row
   * - v_off_shift
     - V_off of the held run less v_off_trip
     - none
     - none

The first figures on the extracted monitor came from ``signoff sim signoff/onoff_monitor.toml hold`` after ``make layout`` at commit 4477934 (B = 15/2, compensation 28.3 fF), and are given in the table below, with the analysis that followed. At every corner vctr_held_min is 0.99999 or more and vctr_falls is 1.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_on
     - V_off after the hold
     - hysteresis_hold
     - v_off_trip
     - v_off_shift
   * - tt
     - 2.116 V
     - 1.858 V
     - 0.258 V
     - 1.811 V
     - +47.0 mV
   * - tt_m20
     - 2.086 V
     - 1.868 V
     - 0.217 V
     - 1.775 V
     - +93.2 mV
   * - tt_85
     - 2.135 V
     - 1.810 V
     - 0.325 V
     - 1.814 V
     - -3.7 mV
   * - ss_m20
     - 2.198 V
     - 1.960 V
     - 0.237 V
     - 1.880 V
     - +80.6 mV
   * - ss_85
     - 2.228 V
     - 1.915 V
     - 0.313 V
     - 1.915 V
     - -0.4 mV
   * - ff_m20
     - 1.987 V
     - 1.762 V
     - 0.225 V
     - 1.683 V
     - +79.4 mV
   * - ff_85
     - 2.026 V
     - 1.708 V
     - 0.318 V
     - 1.712 V
     - -3.7 mV
   * - sf_m20
     - 2.133 V
     - 1.916 V
     - 0.217 V
     - 1.825 V
     - +91.2 mV
   * - sf_85
     - 2.186 V
     - 1.855 V
     - 0.330 V
     - 1.860 V
     - -4.4 mV
   * - fs_m20
     - 2.036 V
     - 1.818 V
     - 0.217 V
     - 1.725 V
     - +93.2 mV
   * - fs_85
     - 2.083 V
     - 1.763 V
     - 0.321 V
     - 1.765 V
     - -2.9 mV

VCTR is held from V_on up to vdd and back down, with no dip and no second fall. PD pulls VCTR low whenever REF_OK is low, so REF_OK stays set at the top of the rail, and a probe with a 5 ms hold at ff_m20 found REF_OK at the rail from V_on to V_off. The rows vctr_held and vctr_falls_held are met at every corner.

The fall itself comes early at the five corners at -20 C, where V_off rises by 79 mV to 93 mV over that of the triangle. There hysteresis_held is 0.217 V to 0.237 V against 0.25 V, so the row is missed at tt_m20, ss_m20, ff_m20, sf_m20 and fs_m20. At tt V_off rises by 47 mV, and hysteresis_held is 0.258 V. The cause is the divider. On the 1 V/ms ramp at -20 C its diodes conduct too little for the tap to follow its diode ratio, and at the three cold corners probed the tap reaches vdd at 0.440 to 0.442 of the rail. During the hold it settles to 3/7 (0.4286), 37 mV to 44 mV lower, so the falling rail brings the tap to the comparator's off threshold that much sooner. At tt_85 the tap is within 0.1 % of 3/7 at the end of the ramp, and at every 85 C corner the hold moves V_off by less than 5 mV. The locked hysteresis row is met on the triangle, where both trip points are taken with the tap on the ramp's ratio, and the static row (0.01 V/ms), with both near the diode ratio, gives about 0.249 V at the cold corners. The held run takes V_on with the tap on the ramp's ratio and V_off with it on the diode ratio, which gives less hysteresis than either. The table below gives the tap from the waveforms of the same runs, written out at four corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap over the rail at the end of the rise
     - After the hold
     - Predicted V_off shift
     - v_off_shift
   * - ss_m20
     - 0.4396
     - 0.4284
     - +84 mV
     - +80.6 mV
   * - ff_m20
     - 0.4408
     - 0.4286
     - +92 mV
     - +79.4 mV
   * - sf_m20
     - 0.4418
     - 0.4286
     - +99 mV
     - +91.2 mV
   * - tt_85
     - 0.4290
     - 0.4286
     - +3 mV
     - -3.7 mV

The predicted shift is the drop of the tap during the hold divided by the ratio at the end of the rise, which assumes that the tap falls with the rail at that ratio. The prediction is 4 % to 16 % high at -20 C, as expected if the diodes conduct a little during the fall. Meeting the row needs the ratio that the tap follows on a ramp at -20 C to be 3/7, which the compensation sized for the 1 V/ms rows does not give.

The figures were checked a second way at sf_m20. The held run of the same deck was run again in ngspice with the rail, VCTR and the tap written out, and the crossings of VCTR through half the rail were found by linear interpolation outside ngspice. That gave one rise, one fall after it, V_on 2.13297 V, V_off 1.91582 V, a hysteresis of 0.21715 V and a least VCTR over the rail of 0.999996, the bench's own figures to the last printed digit. The predicted shifts of the table above agree with v_off_shift to 16 % or better at -20 C. Either check would show a swapped edge, which moves each trip point by more than 0.2 V, or a factor of 2 in a count or a shift.

On the schematic the same command with ``--schematic`` gives vctr_held_min 0.99999 or more and one fall at every corner, and hysteresis_hold 0.043 V to 0.047 V at -20 C, 0.095 V at tt and 0.178 V to 0.225 V at 85 C, because the compensation is sized for the layout's wiring (``doc/layout.rst``, section 9).

The held run takes Gear integration and the tolerances of ``storage.sp``, 1 Ohm in series with the storage capacitor and steps of at most 1 us. Short of that, ngspice stops on a too-small time step at VDC on a VCTR edge. The trapezoidal rule stopped at tt on the schematic. With Gear and 5 us steps the run completed at every corner on the schematic and on the extraction until the channel tracks were drawn 0.39 um wide instead of 0.4 um. On that extraction (the CI run of commit 936c297) it stopped at the first VCTR rise at ss_m20 and sf_m20. On the extracted decks of that run, 10 Ohm in series stopped at tt_m20, no series resistor at fs_m20, sf_m20 and tt_m20, and vntol at 1 uV at ff_m20, each with 5 us steps. Steps of at most 1 us with 1 Ohm completed at every -20 C corner. At tt_m20 and fs_m20, where the 5 us run also completed, they moved V_on and V_off by 0.01 mV. On earlier layouts the run stopped at tt_m20 on the extraction without the series resistor, at fs_m20 on the schematic with 10 Ohm, and at tt_m20 on the schematic with 1 Ohm and 20 us steps (``atalaia:timestep``). The schematic was not run again with 1 us steps.


The cause was mended in commit 8df1f22, where the compensation counts the tap's couplings to OFF and ON to the rail and the tap follows 3/7 on a ramp at -20 C (``doc/layout.rst``, section 9). The signoff run of that commit gives the figures in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - V_on
     - V_off after the hold
     - hysteresis_hold
     - v_off_shift
   * - tt
     - 2.184 V
     - 1.824 V
     - 0.360 V
     - +4.4 mV
   * - tt_m20
     - 2.152 V
     - 1.835 V
     - 0.317 V
     - -3.6 mV
   * - tt_85
     - 2.198 V
     - 1.788 V
     - 0.410 V
     - -2.8 mV
   * - ss_m20
     - 2.266 V
     - 1.931 V
     - 0.335 V
     - -19.1 mV
   * - ss_85
     - 2.299 V
     - 1.888 V
     - 0.411 V
     - -2.5 mV
   * - ff_m20
     - 2.049 V
     - 1.727 V
     - 0.322 V
     - +2.6 mV
   * - ff_85
     - 2.082 V
     - 1.689 V
     - 0.393 V
     - -2.7 mV
   * - sf_m20
     - 2.201 V
     - not measured
     - not measured
     - not measured
   * - sf_85
     - 2.244 V
     - 1.838 V
     - 0.405 V
     - -3.3 mV
   * - fs_m20
     - 2.100 V
     - 1.783 V
     - 0.318 V
     - -6.4 mV
   * - fs_85
     - 2.149 V
     - 1.736 V
     - 0.413 V
     - -2.3 mV

The hold now moves V_off by 19 mV at most, and VCTR is held with one fall at ten corners. At sf_m20 ngspice stopped on a too-small time step at VDC as the rail began to fall, 204.7 ms into the run (``atalaia:timestep``). hysteresis_held follows the 1 V/ms row and exceeds 0.40 V at four 85 C corners, for the reason given in ``doc/layout.rst``, section 9.