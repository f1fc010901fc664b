..
   ========================================================================
   design_review.rst
   On/off monitor design review findings and cover
   ========================================================================

===============================
On/off monitor design review
===============================

----------------------
1 Review of the plan
----------------------

The plan for the on/off monitor was reviewed before any design work, from
the requirements and the plan alone. Only faults that could be shown with a
concrete failing case were kept. Every finding led to a change in the plan.
The comparator follows Figure 20 of 'RF-Powered Integrated Temperature
Sensor' (section 3.4), and the values below refer to that circuit rebuilt from
the 3.3 V devices.

The findings are listed in the table below with their failing case, severity,
fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 34 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The divider stack current drops by 18 to 35 times between V_on and
       V_off. At ss_m20 a stack that settles in 10 us at V_on carries only a
       few pA at V_off, while 17 pA to 33 pA are needed to follow a 1 V/ms
       fall on 50 fF to 100 fF of tap capacitance. V_off is then measured
       0.1 V to 1.7 V low and the hysteresis reaches 0.45 V to 0.82 V against
       the 0.40 V limit. A larger stack current would cost 0.5 uA to 2.3 uA
       at a 2.0 V rail.
     - serious
     - A matched capacitor is placed across every stack element. The tap
       must lag k VDC by no more than 10 mV at each corner's V_off on falls
       of 1 V/ms and 50 mV/us. The lag is part of the predicted trip points
       and the solver checks it against the current budget. The
       current-biased rising-voltage generator of 'RF-Powered Integrated
       Temperature Sensor' (section 3.6, Figure 34) is the fallback, with a
       review of its own if it is taken.
     - the lag model against a transient of the divider alone
       (``solve-divider-5``), the solver's lag limit, and the trip bench at
       every corner (row hysteresis, met on the schematic)
   * - R2
     - At tt the rail is ramped at 1 V/us to 2.1 V and held, with V_on at
       2.2 V and V_off at 1.875 V. V_cresc reaches 0.70 V within 1 us, but
       the reference needs about 35 us. At a tenth of its current V_ref is
       81 mV low and the comparator switches on. After V_ref settles the
       input difference is +21 mV, which is inside the plus or minus 54 mV
       band, and VCTR stays high below V_on. A glitch bench that ends its
       ramp at 2.2 us does not see this.
     - serious
     - A ready detector holds the comparator off and VCTR low until the
       reference current is within 5 % of its settled value. The fast glitch
       bench ramps to V_on less 50 mV and holds for 100 us.
     - reference bench, loop current when REF_OK rises (``doc/reference.rst``), and ``onoff_monitor:spec:glitch_fast_ramp``
   * - R3
     - On the 5 nm grid of the PDK one device has about 3.7e6 sizes. One
       free device with ten values of B and ten tail currents gives 3.7e8
       candidates and about 2e10 evaluations of F. This takes several hours
       inside ``make``.
     - serious
     - The solver searches a stated coarse grid and prints the number of
       candidates it evaluated. A test bounds that number.
     - ``solve-grid-1`` (candidate count)
   * - R4
     - A slow ramp taken all the way to V_on ends with VCTR at half the
       rail, because that is how V_on is defined. A correct monitor therefore
       fails the 0.3 V glitch limit.
     - moderate
     - The glitch deck finds V_on itself and takes the VCTR peak only while
       the rail stays 50 mV below it.
     - ``glitch.sp`` finds V_on in the same deck and stops 50 mV below it;
       row glitch_slow_ramp, met on the schematic
   * - R5
     - Sign-off matches every listed cell against its own schematic, but
       M4 to M7 were part of the comparator subcircuit. The mirror tile had
       no schematic to match.
     - moderate
     - ``hyst_mirror`` is emitted as a separate subcircuit in the port order
       of the tile, and the comparator instantiates it.
     - lvs on ``hyst_mirror`` (signoff run)
   * - R6
     - The pair type was left open, but the wiring assumed an NMOS pair. A
       PMOS pair wired that way gives VCTR high at a 2.0 V rail at tt. Both
       glitch rows fail and the trip bench finds the wrong edge.
     - moderate
     - The netlist writer wires the inputs and the output polarity for the
       chosen pair type. The trip bench checks the polarity.
     - ``netlist-pair`` tests for each pair type, and the polarity check of
       ``trip.sp``
   * - R7
     - From -20 C to 85 C phi_t rises by 41.5 %, not 35 %. Together with n
       the weak-inversion hysteresis spreads by a factor of 1.51, against the
       1.6 that the hysteresis row allows. At k = 1/3 the value B = 15 gives
       0.47 V to 0.71 V.
     - moderate
     - V_ref, k and B are chosen together, in that order. B is placed at the
       geometric centre of the row, and the solver may use the temperature
       dependence of the tail current. The B fault drops B from the solved
       value to 1 instead of from 15.
     - the solver's hysteresis window at every corner (``solve-check``
       tests), ``onoff_monitor:spec:hysteresis``
   * - R8
     - Pair headroom was checked at a fixed 1.45 V rail. At ss_m20 a PMOS
       pair has no more than 0.63 V of V_SG there, which is short of the
       inversion level it needs. The V_off of every corner lies above that
       floor, so the check tested the wrong point.
     - moderate
     - Headroom is checked at each corner's V_off less 50 mV, for both pair
       types.
     - the solver's headroom check at each corner's V_off less 50 mV
       (``predict-corners-5``, ``equations-headroom`` tests)
   * - R9
     - A V_GS plus PTAT reference pulled down to 0.68 V to suit k = 1/3
       moves by plus or minus 8.5 % to 11 % between ss_m20 and ff_85.
     - moderate
     - V_ref sits at the temperature-flat point of the reference (near
       0.85 V, or about 1.3 V from two stacked cells) and k follows from it.
       The spread is taken from the extraction. The vertical PNP of the kit
       (pnpMPA) is the fallback, with a review of its own if it is taken.
     - reference bench at every corner (``doc/reference.rst``) and the threshold spread of ``doc/extraction.rst``
   * - R10
     - Before the layout exists, spec:hysteresis fails on a clean copy
       because the layout is missing. A fault aimed at that item can never be
       caught.
     - moderate
     - The B fault targets spec:hysteresis/schematic until the layout
       exists. After that it targets spec:hysteresis, with the layout rebuilt
       from the patched netlist.
     - fault ``mirror_ratio_one`` in ``signoff/onoff_monitor.toml``, aimed
       at spec:hysteresis/schematic (caught in ``signoff run --only
       faults``)

R5 is covered by the lvs item of ``hyst_mirror`` in
``signoff run signoff/onoff_monitor.toml``, because the mirror tile already
exists. The other rows are covered as the last column says. R10 moves to
spec:hysteresis once the monitor is laid out; that row is
``monitor_layout:design`` on the pending list (``signoff/pending``).

-----------------------------
2 Second review of the plan
-----------------------------

A second reading of the plan and the specification gave four further cases.
They were found by reasoning alone. Each case is taken as holding until the
shortest simulation that would show it has been run. The ready detector now
exists, and its bench covers the part of S2 and S4 that concerns REF_OK
itself (``doc/reference.rst``); the rest waits for the comparator and the
monitor's benches. The rule in the Fix
column goes into the description of the part. S2 is rated serious because it
cuts the autonomy in normal discharge, and S3 because it leaves the fast
glitch row blind at every corner.

The four cases are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 34 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At tt and 27 C with k = 0.6, B = 15 and n = 1.3, dV_trp+ is about
       91 mV. A fast ramp stops at V_on less 50 mV. While REF_OK is low the
       tail is cut and the cross-coupled loads are released, which leaves
       the comparator in no defined state. With V_ref settled the input
       difference is +61 mV. When REF_OK rises, the pair splits the returning
       tail current about 6 to 1 towards the on state and the loads
       regenerate that way. VCTR then latches high below V_on. This can
       happen at any rail between V_ref/k and V_on, and the glitch row sees
       it only when REF_OK rises within the 100 us hold.
     - serious
     - While REF_OK is low the comparator loads are forced into the off
       state. The forcing is removed only after the tail current has
       settled.
     - glitch.sp's vctr_peak_fast_long, every corner: at most 0.057 V
       after a 1 ms hold at V_on less 50 mV (closed)
   * - S2
     - With VCTR high, a 10 uA load discharges 200 pF and the rail falls at
       50 mV/us. VCTR should stay high for about 6 us. The PMOS gate line of
       the reference must follow the rail, and 50 fF on that line diverts
       2.5 nA. In a 20 nA branch (80 nA over about four branches) the PMOS
       copies lose 12 %, which is past the 5 % that REF_OK allows. REF_OK
       falls, cuts the tail and pulls VCTR low early. The trip bench at
       1 V/ms diverts only 0.05 nA and passes. The turnoff row has only an
       upper limit, so a release before V_off gives a negative t_off that
       passes.
     - serious
     - REF_OK, once high, is held until the rail is well below the lowest
       V_off. The turnoff bench fails at any corner where VCTR falls before
       the rail reaches V_off.
     - REF_OK on a 50 mV/us fall, reference bench, every corner; the
       turnoff bench, whose t_off is 2.4 us to 4.3 us and never negative
       (closed)
   * - S3
     - The fast glitch bench ramps at 1 V/us to V_on less 50 mV and holds
       for 100 us. Charging 2 pF to a V_ref of 1.3 V with 20 nA takes
       130 us, which means REF_OK is still low when the run ends and VCTR is
       held low throughout. The row passes whatever the comparator does when
       it is released. It also passes a self-biased reference that stays in
       its zero-current state, although VCTR would then never assert. No
       bench requires VCTR to go high after a 1 V/us ramp.
     - serious
     - An own check at every corner follows the 1 V/us ramp and holds until
       REF_OK has been high for 100 us. It then takes the VCTR peak, raises
       the rail above V_on and requires VCTR high.
     - glitch.sp's vctr_after_rise, every corner: VCTR at 2.31 V to
       2.58 V once the rail is raised above V_on (closed)
   * - S4
     - In weak inversion 5 % of current is only 1.7 mV of gate voltage at
       27 C. A few millivolts of mismatch put the threshold above the
       settled current, REF_OK never rises and VCTR stays low. The start-up
       current does not track the settled value either. A start-up branch
       that stays on grows with the rail (a MOS stack goes from 20 nA at
       2.0 V to 150 nA at 3.3 V) while the reference stays flat, and REF_OK
       drops at a high rail where VCTR must be high. A branch that switches
       off after start-up makes REF_OK mark that event instead of settling.
       A trip bench that reports the first rise and the last fall still
       passes.
     - serious
     - REF_OK is made by charging a capacitor from a copy of the reference
       current over several settling times, with a reset at a low rail. A
       check requires VCTR to stay high from V_on up to 3.3 V and back down
       to V_off.
     - loop current when REF_OK rises, reference bench, every corner and
       40 samples; the VCTR part under ``atalaia:case_ready_threshold``

A case stays on the pending list until every part of it is covered.

------------------------------
3 Review of the revised plan
------------------------------

The revised plan added the static trip rows, the turn-off path and the layout
of the whole monitor. Its review worked from the requirements, the plan and
the first built monitor, and it did not cover the layout. Four of the five serious cases were then run on the
committed netlist. T1 and T4 were shown in simulation, T2 agrees with a probe
of VREF at tt, and T3 follows from the three ramp rates of the project at tt.
T5 did not show and is kept as a case. T6 to T8 are the moderate findings.

The findings are listed in the table below with their failing case, severity,
fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 34 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At tt on a 1 V/ms ramp the output stage draws a 37.7 uA peak and
       1.14 nC from the rail at turn-on, and 25.6 uA and 0.71 nC at
       turn-off. At ff_m20 the turn-on edge takes 39.8 uA and 1.55 nC. At
       turn-on N10 falls through a 0.5 nA sink while M8 is already on. At
       turn-off Q and PN move at 0.5 nA to 1.3 nA while M11 is still on.
       The 200 pF storage capacitor holds 60 pC inside the hysteresis band,
       so the monitor collapses the rail it watches. Every bench drives VDC
       from an ideal source and none of them saw it.
     - serious
     - The output stage is redrawn. Copies of the load currents drive a
       current comparator node (N1) both ways, and break-before-make logic
       follows it. NG releases M11 before PG turns M8 on, and PG turns M8
       off before NG turns M11 on. Each VCTR edge may draw no more than
       3 pC from the rail (15 mV on 200 pF).
     - own rows charge_on_edge and charge_off_edge (storage bench), met
       on the schematic at every corner: 2.96 pC and 0.52 pC at most
   * - T2
     - With VCTR high the 10 uA load drains the rail at 50 mV/us. About
       16 fF from VBP to nodes held at VSS (the M2 drains and the overlaps
       to VBN) and the MC coupling of the timer draw 8 % to 10 % of a
       10 nA branch. A capacitor from VBP to VDC only delays the onset by
       about 8 us. A probe at tt found VREF 68 mV low by the time the rail
       reached 2.0 V.
     - serious
     - The M2 array of the reference is cascoded (MK, gate on VREF). On a
       1 V/ms ramp at tt, with the reference alone, this cut the shift of
       VREF from about +1.2 mV and -2.3 mV to +0.3 mV and -0.5 mV. The
       timer leg and MS are not changed yet, and VREF still sags at
       50 mV/us. VREF must stay within 1 % of its settled value as the rail
       passes the static V_off at 50 mV/us.
     - own row reference_on_fall (reference_fall bench), met on the
       schematic: 0.67 % to 0.83 % (ff_m20) once the tail and the timer
       took their bias from VBT, a leg of their own (``doc/benches.rst``,
       section 8)
   * - T3
     - The first solver gave the rate term a square-root law. At the third
       of the three ramp rates at tt it misses by 9 mV, while the
       (S tau)^(2/3) law of a latch in slow passage fits within 0.8 mV. The
       square-root law puts the overdrive at 50 mV/us at 7 times that at
       1 V/ms instead of 13.6 times, and it passes designs that turn off
       late. With B near 7 and the 80 nA line the 1 V/ms hysteresis at
       85 C reaches 0.41 V.
     - serious
     - The solver no longer has a latch-delay term. It holds both the
       static and the 1 V/ms trip points inside the windows, with a rate
       term that follows the (S tau)^(2/3) law. The trip_static bench
       sweeps the rail across both trip points at 0.01 V/ms, and the locked
       rows hysteresis_static and v_on_static judge it.
     - rows hysteresis, v_on, hysteresis_static and v_on_static at all 11
       corners (signoff run), and the rate-model tests
       (``tests/rate.test``)
   * - T4
     - The n-well of each stack element sits on an inner node of the
       divider (E1, VCRESC, E3 and E4). PSP has no well-to-substrate
       junction and the Magic deck of SG13G2 leaves n-well capacitance
       undefined. Neither the schematic nor the extraction sees the 10 fF
       or so on each node. With 10 fF added at the four nodes the 1 V/ms
       run gives V_on 2.684 V and a hysteresis of 0.674 V at ss_m20,
       against limits of 2.5 V and 0.40 V, and 2.405 V and 0.437 V at tt.
       The static points barely move.
     - serious
     - Open. The kit's junction data give 15.6 fF to 21.2 fF for one
       element's well. Both compensations tried (a capacitor per inner
       node, or a larger one at the tap) hold the figures with the wells
       but over-correct every bench without them (``doc/benches.rst``,
       section 5).
     - own rows hysteresis_wells and v_on_wells (trip_wells bench, tt,
       ss_m20 and ff_85), pending
   * - T5
     - At 0.01 V/ms CK couples 1.2 pA into KICK against 2 pA to 5 pA of
       leakage in KD, and the kick might not fire at 85 C. It did not show.
       Started from 0 V at 0.01 V/ms the monitor turned on at 2.166 V
       (ff_85), 2.280 V (tt_85) and 2.346 V (ss_m20). At 0.001 V/ms it
       turned on at 2.165 V (ff_85).
     - serious
     - None at the time, because the monitor started in every run. After
       the redesign the case fails at 85 C (U1).
     - own row startup_slow (startup bench, every corner), met on the
       schematic, pending the layout
   * - T6
     - The plan said that the comparator loads are released while REF_OK is
       low, which leaves the comparator in no defined state (S1). The built
       circuit forces them off.
     - moderate
     - The plan text is corrected. The netlist already forces the loads
       off and is unchanged.
     - no new check, because the netlist is unchanged
   * - T7
     - The current budget gives the divider 20 nA at a 2.0 V rail. A
       five-element stack draws about 670 times more current at 3.3 V than
       at 2.0 V, and that line cannot be spent at 2.0 V without breaking
       the 3.3 V line.
     - moderate
     - The budget notes that the divider line is spent at 3.3 V and is a
       fraction of a nanoampere at 2.0 V.
     - none (a note in the budget)
   * - T8
     - The lines of the area budget summed to the 6000 um^2 row and left
       no margin.
     - moderate
     - The layout target is now 4500 um^2.
     - area row, pending until the monitor is laid out
       (``onoff_monitor:spec:area``)

The benches in the last column have all run on the schematic at every corner in the last ``signoff run``. T1, T2 and T5 are met there and wait for the layout. T4 stays open.

4 Review of the redesign
------------------------

The redrawn output stage, the cascoded reference and the timer on its own
leg were worked through from the requirements, the plan and the netlist, by
simulation at the locked corners with the rail ramped, held and discharged.
That review did not cover Monte Carlo, the layout, the divider's wells,
trip_static, the crossings or the 3.3 V stretch row at every corner.
The break-before-make claim held: the current through both drivers at once
carried at most 0.009 pC per edge at ss_m20, ff_85, tt, ss_85 and ff_m20.
The glitch rows held at every corner (59.2 mV fast and 38.4 mV slow at worst,
ss_m20 and 20 fF), and the rail drew at most 144.1 nA at a 2.0 V rail
(ff_85, VCTR high). A first version of the timer leg (1 um by 10 um sink)
gave half its current at ss_m20, so REF_OK set V_on there (2.539 V). The leg
was redrawn as a copy of the reference's own M1 and MP2 before the review
ended, and V_on at the -20 C corners returned to 2.067 V to 2.225 V.

The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 34 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The rail rises from 0 V at 0.01 V/ms. At ff_85 VCTR goes high at a
       0.154 V rail and follows it, and at tt_85, fs_85 and sf_85 at 0.20 V
       to 0.24 V. The kick does not fire at that slope, the reference does
       not start (at ss_85 only at a 2.45 V rail), and OKB and N1, held
       only by capacitors, drift low by leakage, so X goes high. At
       0.03 V/ms at ff_85 the rail draws 9.35 uA at 2.0 V. The first
       monitor started correctly in the same case.
     - serious
     - KU, a copy of the current in a string of seven diode-connected
       PMOS (S1 to S7), holds KICK up while the reference is off, so MS
       starts the loop and RST and SET hold EN and OKB at any slope. IP
       now takes its gate from EN, so OKB is EN inverted and no latch can
       rest in a wrong state, and IN is longer for its leakage.
     - own row startup_slow, met on the schematic at every corner (VCTR
       first rises 0.3 mV below to 6.8 mV above the static V_on)
   * - U2
     - While REF_OK sets, EN crosses the threshold of IN at 1 mV/us to
       2 mV/us against IP, which carries microamps, so OKB moves slowly
       and the OP/ON inverter conducts. On a 1 V/ms ramp the ready
       detector draws 8.1 pC (ff_85) to 23.4 pC (sf_m20). After a step to
       3.3 V it draws about 29 uA for 100 us, 176 pC to 204 pC. On the
       200 pF rail that is about 1 V.
     - serious
     - Partly. With IP on EN the charge after a step grew to 534 pC at tt.
       EP, fed through EL from the timer leg, now lifts EN once OKB starts
       to fall, so OKB snaps, and the charge is 120 pC. EL is off while the
       reference is off, so the feedback cannot set a wrong state at
       power-on. Still open at the other corners and on a ramp.
     - pending (``atalaia:ready_charge``)
   * - U3
     - On a 50 mV/us fall from 3.3 V, VREF at the corner's V_off is 1.65 %
       (ss_85) to 2.07 % (ff_m20) below its settled value there. Buffering
       the loads on VBN and VREF in a copy brought it to 1.20 %, and the
       reference core alone accounts for about 1.1 %.
     - moderate
     - Yes. MK was narrowed from 4 um to 0.5 um, because its own drain
       sits on VBP, and MF was put below its switch MFS, which gave 1.00 %
       to 1.27 %. The tail, MF and the timer's MCN then moved to VBT, a
       copy of the VBN leg, because their drains follow the rail. The
       error is now 0.67 % to 0.83 % (ff_m20). The reference's own part
       and the pair's gate on VREF remain.
     - own row reference_on_fall, met on the schematic
   * - U4
     - With 500 fF on VCTR the turn-on edge draws 3.29 pC at ss_m20 and
       3.05 pC at tt, against 3 pC. About 1.1 pC charges the load, and
       most of the rest is the X gate conducting 4 uA to 6 uA for 0.5 us
       while N1 crosses its threshold.
     - minor
     - MH now sinks twice the ON copy's current, so N1 crosses faster.
     - storage bench (``storage.charge_on_pc``)
   * - U5
     - supply.sp read i(vdd) at one time point, and the trapezoidal rule's
       ringing gave 267.0 nA at ff_m20 where the average is 56.6 nA.
     - minor
     - The bench averages each current over the last 100 us of its level.
     - supply bench

-------------------------------------------------
5 Review of the redesign for area and temperature
-------------------------------------------------

The plan's revision after the first layout (20,324 um^2 against 6000 um^2,
and a 1 V/ms hysteresis of 0.399 V to 0.419 V at four 85 C corners) was
reviewed from the requirements, the plan and the first layout's reports. Its
findings carry the plan's names, U1 to U5, which section 4 used for an
earlier review. The findings on the divider and the reference are listed in
the table below, with U6, a later finding on the extracted monitor.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 34 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Seven 1/10 HV PMOS elements with 0.964 pF from the tap to VDC and
       1.286 pF to VSS and 15 fF of well at each inner node, rail at
       1 V/ms: the tap lags 8.4 mV to 10.1 mV rising and leads 6.8 mV to
       7.9 mV falling at the 85 C corners, which adds 36 mV to 41 mV of
       hysteresis. One 321 fF capacitor across each element does no
       better.
     - serious
     - The inner shunts' charge drawn through the tap is counted as a load
       on the tap (2.89 times the shunt for a tap 3 of 7), and the lower
       capacitor is made smaller by it. Short elements (W = 2 um,
       L = 1 um) carry 23 to 30 times the current of the 1/10 elements at
       85 C and 3.3 V. The solver holds the lag within 10 mV with the shunts 5 fF off
       either way and counts it in the predicted 1 V/ms trip points. A
       bare stack and the current-biased generator were run first and
       rejected (``doc/divider.rst``, section 3).
     - divider deck at the five 85 C corners and ss_m20 with 0 fF to
       12.5 fF at every node (at most 9.2 mV), ``divider_deck-model-1``,
       and trip, trip_static and trip_wells on the schematic at every
       corner (rows hysteresis, hysteresis_static, hysteresis_wells,
       met on the schematic)
   * - U2
     - The plan gave the tap capacitors to VDC and VSS in the ratio
       1 - k to k, so the tap follows 4/7 of a ramp. At a 2.2 V rail it
       sits 0.30 V above 3/7 of the rail at ss_m20, and V_on falls to
       about 1.63 V.
     - serious
     - C_VDC / (C_VDC + C_VSS + C_load + C_inner) = k, written so by the
       netlist writer from the sizing.
     - ``netlist-tap-1`` (the committed capacitors within 0.5 %),
       ``netlist-tap-2`` (the swapped pair fails), ``netlist-tap-3``
       (0.4 % passes, 0.6 % fails), and rows v_on and v_on_static at
       ss_m20, met on the schematic
   * - U3
     - The first reference gave 13.0 mV sigma of VREF with about 1050 um^2
       of gate, 30 mV of V_on through k = 3/7, because the loop multiplied
       its devices' offsets: 1 mV between M1 and M2 moved VREF by 8.2 mV.
       At 500 um^2 of gate it would give about 41 mV of V_on from the
       reference alone.
     - serious
     - The pair ratio went from 4 to 16, which takes the gain from the
       pair's offset to 4.5. The tool predicts the sigma of VREF from each
       device's threshold and width sensitivity and the kit's mismatch
       library, and scales the units of the mirror, the pair and the
       strings for the least gate area at 12.5 mV (about 570 um^2 of gate,
       12.39 mV predicted). The predicted sigma runs about 8 % low against
       200 seeds (``doc/reference.rst``, section 4). The tiles are still
       far over their 2000 um^2 (``signoff/pending``).
     - ``refsigma-agree-1`` and ``refsigma-agree-2`` (drawn and least
       units against 40 seeds, within 20 %), ``refsigma-hand-1`` to
       ``-3``, ``refsigma-scales-1`` to ``-5``, and v_on_sigma, 40.9 mV on
       the schematic and 30.8 mV on the extraction (CI run of commit
       f38aadf)
   * - U6
     - On the extraction REF_OK rises later than on the schematic. At -20 C
       under mismatch, or on a rail faster than 1 V/ms, it sets the first
       turn-on.
     - moderate
     - Written down as a limit of use.
     - ``doc/reference.rst``, section 5
