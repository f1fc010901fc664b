..
   ----------------------------------------------------------------------------
   sizing.rst   sizing of the comparator and divider
   ----------------------------------------------------------------------------

=====================================
Sizing of the comparator and divider
=====================================

1 Method
========

``tool/atalaia size designs/onoff_monitor/design.tcl`` searches a coarse grid that the design file states, and keeps, of the candidates that meet every constraint at every locked corner, the one of least estimated block area. That figure is the outline of every tile as the tile generator would draw it, with MIM cells counted only where they exceed the transistor tiles, and the monitor's wiring margin (``doc/layout.rst``, section 12). A candidate that carries no such estimate, as in the solver's own tests, is ranked by its gate area (pair, B mirror and tail). It reads the corners and the windows of the specification from ``signoff/onoff_monitor.limits.toml``, the device parameters from ``models/sg13g2_hv.tcl`` and the Pelgrom coefficients from ``models/sg13g2_hv_mismatch.tcl``, and writes ``designs/onoff_monitor/sizing.tcl``.

VREF and the loop current at each corner come from the tool's model of the small reference. That model gives a wider corner spread than the reference's bench (``doc/reference.rst``), so the V_on check is pessimistic. The tail is built of units of the reference's M1 shape, so the tail current is a whole multiple of the loop current and follows it over corners and temperature. That rise of the tail current with temperature moves the pair toward moderate inversion when hot and takes some of the phi_t slope out of the hysteresis.

The static trip differences are those of equations 22 and 23, with the mirror ratio B taken at 0.86 of its unit count. That factor was set so that the static hysteresis of a B = 6.5 candidate matched the trip_static bench at tt (0.3073 V against 0.3074 V), and it stands for the cross-coupled mirror's drain voltage at the trip, which equations 22 and 23 do not carry. On a ramp the latch decides late by the slow-passage law of a latch, K (n phi_t)^(1/3) (k S tau)^(2/3) referred to the input, with tau = C n phi_t / I, C the latch node's capacitance (5 fF per um^2 of mirror and copy gate plus 70 fF) and I the branch current B I_T / (B + 1). The 1 V/ms trip points are the static ones moved out by that rate term and by the divider's tap error. K = 9.6 was fitted by ``tool/atalaia rate`` on the same B = 6.5 candidate from the trip_static bench at 0.1 V/ms and 1 V/ms, and held the 0.3 V/ms sweep within 15 %.

The divider is a stack of n diode-connected ``sg13_hv_pmos`` elements, each in its own well, tapped m elements up, with one MIM capacitor from the tap to each rail (``doc/divider.rst``). The two capacitors divide by m / n with the pair's gate, the design's shunt at every node of the stack and the measured wiring counted. The pair's effective gate capacitance, 1.7 fF/um^2, was measured by an AC run. The tap error is that of the inner shunts off their design value by the stated tolerance, whose charge is drawn through the tap while the elements pull it back, integrated over three ramps: 1 V/ms from 0 V to V_on, 1 V/ms from 3.3 V to V_off, and 50 mV/us from V_on to V_off, with the MIM capacitors 10 % off at the bcs and wcs corners. For each stack the smallest total of the grid that keeps the error within 10 mV is taken. Against the divider deck at tt_85 the model is within 35 % (``divider_deck-model-1``).

A candidate must meet, at every corner, these constraints:

- the static V_on within 1.9 V to 2.5 V and the static hysteresis within 0.25 V to 0.40 V, and the 1 V/ms V_on and hysteresis within the same windows, each window narrowed by a quarter of the predicted sigma (for the hysteresis, that of the B mirrors),
- a divider error of 10 mV or less on each of the three ramps,
- equation 27, or its PMOS counterpart at the corner's own V_off less 50 mV, with 50 mV of margin,
- a tail current of 80 nA or less, and a divider current of 20 nA or less at 2.0 V and 150 nA or less at 3.3 V,
- a sigma of V_on of 40 mV or less, from the Pelgrom coefficients of the pair, the B mirror and the divider elements, and from the sigma of VREF that ``tool/atalaia refsize`` predicted for the reference's units (``designs/onoff_monitor/reference_sizing.tcl``, ``doc/reference.rst``, section 2).

The windows are narrowed by a quarter sigma only, because the specification holds the nominal figures at the corners and the Monte Carlo sigma of V_on in a row of its own. A rate term of 10 mV at 1 V/ms is the design target. A candidate over it is ranked after every candidate under it and is never dropped for it. Where no candidate meets every constraint, the tool keeps the one whose least relative margin is greatest, with the next as runner-up, and says how far it falls short.

2 Grid
======

The grid below is the one stated in the design file. It holds the pair, the tail and the B mirror unit of the drawn comparator, because the layout offsets that the solver adds (``doc/layout.rst``, section 9) were measured on that comparator, and solves B and the divider.

.. list-table::
   :header-rows: 1

   * - Choice
     - Values
   * - Pair
     - NMOS, one unit of W = 2 um, L = 1 um
   * - Tail units (W = 4 um, L = 5 um)
     - 5
   * - B
     - 2 to 5 in steps of 0.5, then 5.25 to 7.5 in finer steps, 8 to 12, each as p units against s units of at most 20
   * - B mirror unit W, L (um)
     - 1, 1
   * - Divider stacks
     - every tap of 7 elements of W = 2 um, L = 1 um
   * - Tap capacitors, in total
     - 0.5 pF, 1 pF, 1.5 pF, 2 pF, 3 pF

3 Result
========

The run of ``make update`` whose output is committed evaluated 114 candidates in 18 s, and one met every constraint in the tool's model, so there is no runner-up. The table below gives it.

.. list-table::
   :header-rows: 1

   * - Choice
     - Chosen
   * - Pair
     - NMOS, one unit of W = 2 um, L = 1 um
   * - Tail current
     - 50.5 nA at tt (five units)
   * - B
     - 8 (8 units against 1)
   * - B mirror unit
     - W = 1 um, L = 1 um
   * - Divider
     - tap 3 of 7 (k = 0.429), 0.857 pF from the tap to the rail and 1.13 pF to VSS
   * - Gate area
     - 122 um^2
   * - Binding constraint
     - rate term
   * - Rate term at 1 V/ms
     - 9.4 mV to 10.4 mV (above the 10 mV target at four corners)

The table below compares the chosen design's predicted figures with signoff's schematic run of the netlist of commit 0765def (B = 8, two pair units, with the tail boost and VBT; ``signoff run signoff/onoff_monitor.toml``, spec items ROW/schematic). The sizing has since been solved again with the layout's divider parasitics (``doc/layout.rst``, section 9), and the agreement test now holds the prediction against the extracted monitor. The figures of every corner are in ``designs/onoff_monitor/sizing.tcl``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Predicted over the corners
     - Simulated over the corners
   * - Static hysteresis
     - 0.258 V to 0.387 V
     - 0.255 V to 0.377 V
   * - Static V_on
     - 1.936 V to 2.302 V
     - 2.006 V to 2.285 V
   * - 1 V/ms hysteresis
     - 0.263 V to 0.397 V
     - 0.269 V to 0.373 V
   * - 1 V/ms V_on
     - 1.960 V to 2.301 V
     - 2.012 V to 2.279 V

The table below holds the static prediction against the trip_static bench at every corner, from the same signoff run (``build/signoff/onoff_monitor/spec/values.csv``). The agreement test holds the same comparison within 20 % at tt, ss_m20 and ff_85.

.. list-table::
   :header-rows: 1

   * - Corner
     - Static V_on, tool
     - Static V_on, bench
     - Difference
     - Static hysteresis, tool
     - Static hysteresis, bench
     - Difference
   * - tt
     - 2.118 V
     - 2.152 V
     - -1.6 %
     - 0.314 V
     - 0.306 V
     - +2.5 %
   * - tt_m20
     - 2.048 V
     - 2.111 V
     - -3.0 %
     - 0.259 V
     - 0.257 V
     - +0.8 %
   * - tt_85
     - 2.197 V
     - 2.183 V
     - +0.6 %
     - 0.385 V
     - 0.374 V
     - +2.9 %
   * - ss_m20
     - 2.155 V
     - 2.215 V
     - -2.7 %
     - 0.260 V
     - 0.258 V
     - +0.9 %
   * - ss_85
     - 2.302 V
     - 2.285 V
     - +0.7 %
     - 0.387 V
     - 0.377 V
     - +2.5 %
   * - ff_m20
     - 1.936 V
     - 2.006 V
     - -3.5 %
     - 0.258 V
     - 0.255 V
     - +1.0 %
   * - ff_85
     - 2.088 V
     - 2.075 V
     - +0.6 %
     - 0.383 V
     - 0.368 V
     - +4.0 %
   * - sf_m20
     - 2.102 V
     - 2.162 V
     - -2.8 %
     - 0.260 V
     - 0.257 V
     - +0.9 %
   * - sf_85
     - 2.249 V
     - 2.233 V
     - +0.7 %
     - 0.386 V
     - 0.373 V
     - +3.3 %
   * - fs_m20
     - 1.992 V
     - 2.058 V
     - -3.2 %
     - 0.258 V
     - 0.256 V
     - +0.7 %
   * - fs_85
     - 2.142 V
     - 2.131 V
     - +0.5 %
     - 0.384 V
     - 0.374 V
     - +2.7 %

The 1 V/ms trip points move from the static ones by the latch's rate term and the divider's tap error. The table below gives, per corner, the tool's rate term of the latch, and the move of V_on and of the hysteresis from the static sweep to the 1 V/ms ramp, predicted and as signoff's schematic run of the committed netlist measured them (``build/signoff/onoff_monitor/spec/values.csv`` of the run with the timer on its own leg).

.. list-table::
   :header-rows: 1

   * - Corner
     - Latch rate term, tool
     - V_on move, tool
     - V_on move, bench
     - Hysteresis move, tool
     - Hysteresis move, bench
   * - tt
     - 9.7 mV
     - +0.3 mV
     - +3.1 mV
     - +4.5 mV
     - +8.3 mV
   * - tt_m20
     - 10.1 mV
     - +0.6 mV
     - +8.9 mV
     - +4.7 mV
     - +22.3 mV
   * - tt_85
     - 9.7 mV
     - +2.3 mV
     - -4.4 mV
     - +9.2 mV
     - -1.7 mV
   * - ss_m20
     - 10.4 mV
     - +24.2 mV
     - +8.6 mV
     - +43.5 mV
     - +24.7 mV
   * - ss_85
     - 10.1 mV
     - -0.3 mV
     - -6.4 mV
     - +4.9 mV
     - -5.1 mV
   * - ff_m20
     - 9.7 mV
     - +23.5 mV
     - +7.8 mV
     - +41.8 mV
     - +16.0 mV
   * - ff_85
     - 9.4 mV
     - +3.1 mV
     - -3.3 mV
     - +10.2 mV
     - -1.7 mV
   * - sf_m20
     - 10.1 mV
     - +0.7 mV
     - +7.7 mV
     - +4.9 mV
     - +20.6 mV
   * - sf_85
     - 9.8 mV
     - +3.4 mV
     - -2.0 mV
     - +10.9 mV
     - +1.7 mV
   * - fs_m20
     - 10.0 mV
     - +0.5 mV
     - +8.6 mV
     - +4.5 mV
     - +23.1 mV
   * - fs_85
     - 9.6 mV
     - +1.6 mV
     - -5.4 mV
     - +7.8 mV
     - -3.7 mV

The model and the bench disagree on the sign of the move at the hot corners, where the bench's 1 V/ms trip points lie inside the static ones, and by 10 mV to 25 mV at the cold ones.

The model is pessimistic at the hot corners, where it puts the 1 V/ms hysteresis 5 mV to 11 mV above the static one and the bench up to 5 mV below it. The divider model leaves out the tap's lead at low slopes, and the reference model's temperature slope is too steep (``tests/misses``). The same fit repeated on the sizing before the layout (test rate-bench of ``tests/rate.test``, with the tail boost's current counted on the fall) gave K = 17.8. It held the 0.3 V/ms sweep within 10 % but put the 50 mV/us turn-off 83 % too far below V_off, so the design file keeps K = 9.6. The test now runs on the extracted monitor of the sizing with the layout's divider parasitics. On the B = 15/2 pick the fit gave K = 32.8, held 0.3 V/ms within 14 % and the fall within 1 %. That fall was set by the reference's sag on the extraction (``doc/layout.rst``, section 10), which the law does not model, so the agreement there was not taken as evidence for the law. On the B = 8 pick with the compensation of 32.2 fF (CI run of commit e378952) it gave K = 41.2, missed the 0.3 V/ms check by 29 % and the fall by 81 %, and rate-bench-2 was listed as a miss again. With the tap's couplings to OFF and ON counted to the rail (13.0 fF, ``tests/rate.test`` at commit 6541543) the tap follows 3/7 on the ramps, and the fit gives K = 24.9, holds the 0.3 V/ms check within 6.1 % and the 50 mV/us fall within 18.8 %, so rate-bench-2 passes and is off the list.

The solver now sees the extracted monitor through ``layout_offsets``, the difference between the extraction's trip points and the model's at each corner for one pick, measured from a signoff run. With them it keeps the pick's pair and tail and solves B and the mirror alone. ``tool/atalaia predict`` and the agreement test leave the offsets out, so they test the equations alone. On the B = 8 pick with the 32.2 fF compensation the model's 1 V/ms hysteresis was 21 % over the extraction at tt and 29 % over at ff_85. With the tap's couplings to OFF and ON counted to the rail (13.0 fF, commit 8df1f22) the tap follows 3/7 on the ramp, as the model assumes, and ``make agreement`` passes all 12 cases.

4 Attempts on the windows
=========================

The static hysteresis spreads by a factor of 1.48 from -20 C to 85 C in the benches, against the 1.6 of the window, and the rate terms of the 1 V/ms ramp take most of the rest. The runs below were made with the trip_static and trip benches at all 11 corners, at reltol = 1e-4, on netlists of the writer with the output stage of section 2.5 and, from the third on, with the reference's M2 array cascoded.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Static hysteresis
     - 1 V/ms hysteresis
     - Result
   * - B = 7, 40 nA tail, W = 1 um, L = 5 um mirror units, the first output stage
     - 0.261 V to 0.387 V
     - 0.324 V to 0.448 V
     - 1 V/ms window missed: N10 fell through a 0.5 nA sink, 28 us after the latch decided at tt
   * - B = 6.5, 60 nA, L = 2 um units, the redrawn output stage
     - 0.251 V to 0.372 V
     - 0.260 V to 0.395 V
     - met, 1.3 mV above the static floor at fs_m20; the tail exceeds 80 nA at the worst corner
   * - B = 7, 50 nA, L = 1 um units
     - 0.259 V to 0.383 V
     - 0.259 V to 0.397 V
     - met, 2.9 mV below the 1 V/ms ceiling at ss_85
   * - The solver's choice (section 3)
     - 0.255 V to 0.377 V
     - 0.272 V to 0.373 V
     - met, 5 mV above the static floor at ff_m20
