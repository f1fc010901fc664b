..
   ----------------------------------------------------------------------------
   reference.rst   small reference and ready detector
   ----------------------------------------------------------------------------

=====================================
Small reference and ready detector
=====================================

1 Design
========

The monitor trips where k VDC crosses VREF, so VREF sets V_on. The reference is a self-biased loop of ``sg13_hv_nmos`` and ``sg13_hv_pmos`` devices only, drawn as the subcircuit ``reference`` of ``designs/onoff_monitor/onoff_monitor.spice``. The netlist writer takes it from ``designs/onoff_monitor/cells.spice`` with the unit sizes that the tool chose (section 2).

VREF is the gate-source voltage of the diode string MD, 22 units of W = 0.5 um, L = 7.5 um in series. MD is held at a fixed inversion level, where the fall of its threshold with temperature and the rise of its n phi_t F(i_f) term cancel. That is the gate-source voltage plus a PTAT term of the plan, with the PTAT term inside the same device. The level is set by ratios alone. The weak-inversion pair M1 and M2 (M2 sixteen times M1) puts phi_t ln 16 on node X. MR, a string of 12 such units under the same gate as MD and in triode, must carry the loop current with that drop across it, which fixes the inversion level of MD through the ratio of the two strings. The string counts were set by a temperature sweep at tt: 12 and 22 units keep VREF within 6 mV from -20 C to 85 C, and a ratio one unit either side moves it by about 25 mV over the same range. The PMOS mirror copies the loop current into the three branches and biases further copies through VBP. A fourth branch, MPT into the diode MT, gives VBT, from which the NMOS copies outside the reference (the comparator's tail, MF and the timer's MCN) take their bias, so that their drains, which follow the rail, do not pull VBN and VREF on a falling rail. MT has the shape of the comparator's tail unit, so the tail is a whole multiple of the loop current.

The first reference used a pair ratio of 4 (phi_t ln 4 = 36 mV on X). Every millivolt of offset between M1 and M2 then moved VREF by 8.2 mV, and M1 alone gave 6.4 mV of the 10.5 mV sigma that the tool predicts for that cell. With the ratio of 16 the gain from the pair's offset is 4.5, so the same sigma takes about a third less gate area (section 2).

KICK follows the rail up through a PMOS capacitor and pulls VBP down through MS (W/L = 1/20) until VBN rises and discharges KICK through KD. At W/L = 1/80, MS could not pull VBP against its wiring to the rising rail on the extracted monitor at ss_m20, the loop started only at a 1.83 V rail on a 1 V/ms ramp, and REF_OK then set V_on at 2.49 V. KD is weak (W/L = 1/8), so that the kick lets go only once the loop current is near its settled value. With KD at W/L = 1 the kick let go early, and the loop then took milliseconds to climb on a 1 V/ms rail at the -20 C corners. On a slow rail KU, a copy of the current in a string of seven diode-connected PMOS, holds KICK up until then. KU is W/L = 1/20: at W/L = 2/5 its leakage at ff_85 and 3.3 V exceeded what the weak KD sinks, and VREF rose by 32 mV between a 2.0 V and a 3.3 V rail.

The PMOS mirror and the long devices of the start-up and the ready detector are single devices. Drawn as strings of four short units, their inner nodes made ngspice stop on a too-small time step at VBN, or at the string's node, in the startup, turnoff, glitch, trip_static and reference_fall benches (8 of 11 corners in startup), and in 3 of the 40 Monte Carlo samples of the trip bench. With single devices none of these runs stopped.

The ready detector ``ref_ok`` is a timer rather than a current comparator. A 5 % difference of a weak-inversion current is under 2 mV of gate voltage, less than the mismatch of the copies, so a comparator could not place its threshold reliably. While the kick runs, EN is held at VSS and OKB at the rail. Afterwards MC, fed from the timer's own leg (MCN on VBT and the diode MCD), charges the timer capacitor on EN, and OKB falls when EN passes the threshold of IN. EP, through EL, then lifts EN, so OKB snaps. EN keeps its charge while the rail falls, so REF_OK holds during the load discharge, and the next kick clears it. The capacitor, a 0.8 pF MIM square, is the cell ``timer_cap`` of its own, so that the monitor can lay it over the transistors of other parts.

The table below lists the ports of the three subcircuits.

.. list-table::
   :header-rows: 1

   * - Port
     - Subcircuit
     - Description
   * - VDC, VSS
     - reference, ref_ok
     - rail and ground
   * - VREF
     - reference
     - reference voltage, about 0.87 V at tt
   * - VBN
     - reference
     - gate of M1, for the M2 array and KD
   * - VBP
     - reference
     - gate of the PMOS mirror, for PMOS copies of the loop current
   * - VBT
     - reference, ref_ok
     - gate of MT, for NMOS copies outside the reference
   * - KICK
     - reference, ref_ok
     - high while the start-up runs
   * - REF_OK
     - ref_ok
     - asserted once the reference has settled
   * - EN, OKB
     - ref_ok
     - the timer node, which enables the comparator's tail, and REF_OK inverted
   * - EN, VSS
     - timer_cap
     - the timer capacitor's plates

2 Sizing
========

The reference's devices fall into three matched groups: the PMOS mirror (MP1, MP2, MP3 and MPT), the pair (M1 and the sixteen units of M2) and the NMOS strings (MR and MD). Each group is built of one unit, and ``tool/atalaia refsize designs/onoff_monitor/design.tcl`` scales the units, at constant W/L, for the least gate area that keeps the sigma of VREF at or below 12.5 mV. That target is the reference's share of the V_on sigma, 30 mV through k = 3/7, less a little for the divider. The start-up, MK and MT are not matched and keep their sizes.

The sigma of VREF comes from ``tool/lib/refsigma.tcl``. ngspice solves the reference at a 2.0 V rail, with its nodes held near the state that a 1 V/ms start-up reaches, and each MOS device's threshold and width are stepped in turn (plus and minus 2 mV, plus and minus 1 %) through a source in series with its gate and a parameter on its width. The sigma is the sum in quadrature of each sensitivity times the device's own spread, drawn from the kit's mismatch library: delvto / sqrt(W L) for the threshold, and factuo / sqrt(W L), dw / W and dl / L for the current factor. A group scaled in area by a keeps its sensitivities and divides its variance by a, so the least area is reached at

   a_g = sqrt(V_g / A_g) sum_h sqrt(V_h A_h) / (sigma_target^2 - the variance of the groups held at 1),

with V_g and A_g a group's variance and gate area at its least unit, and no group below its least unit. The tool aims 2 % below the target, rounds every side up to 0.01 um and checks the result with a second run on the scaled netlist. The table below gives the run of ``make update`` at commit a5d8f3f (39 s).

.. list-table::
   :header-rows: 1

   * - Group
     - Least unit, W x L
     - Variance at the least unit
     - Gate area at the least unit
     - Scale
     - Unit drawn
     - Sigma of VREF from the group
   * - mirror
     - 0.5 um x 40 um
     - 77.1 mV^2
     - 80.0 um^2
     - 1.618
     - 0.64 um x 50.89 um
     - 7.06 mV
   * - pair
     - 1 um x 5 um
     - 207.4 mV^2
     - 85.0 um^2
     - 2.574
     - 1.61 um x 8.03 um
     - 9.02 mV
   * - string
     - 0.5 um x 7.5 um
     - 21.8 mV^2
     - 127.5 um^2
     - 1.000
     - 0.5 um x 7.5 um
     - 4.71 mV

The least units give 17.50 mV and the drawn units 12.39 mV. The reference holds about 570 um^2 of gate, against about 1050 um^2 in the first reference, and the ready detector about 110 um^2. The largest single parts are M1 (8.8 mV, a gain of 4.5 from its threshold), MP2 (5.5 mV) and MP3 (4.2 mV), from ``tool/atalaia refsigma designs/onoff_monitor/onoff_monitor.spice`` at the same commit.

The solver's loop model (``atalaia::reference::predict``) solves the loop with the extracted table at each corner for V_on and the tail current. The design file describes the cell to it by the pair's least unit and the strings of L = 7.5 um units, which it takes from the L = 5 um rows of the table. It agrees with the bench within 5 % at tt, ss_m20 and ff_85, which ``tests/reference.test`` checks. Its temperature slope does not agree, and that case is kept as a listed miss. The solver takes the sigma of VREF from the reference sizing, not from this model.

3 Results
=========

The bench ``benches/onoff_monitor/reference.sp`` ramps the rail to 2.0 V at 1 V/ms, holds it, ramps to 3.3 V, drops it to 0 V, steps it to 2.0 V at 1 V/us, drops it to 1.5 V, raises it to 2.2 V and lets it fall at 50 mV/us. It runs with Gear integration, because the trapezoidal rule rang in the probe's branch current by up to 15 % after REF_OK rose. The probe is an NMOS of MT's shape on VBT. The figures below were made by ``signoff sim signoff/onoff_monitor.toml reference --schematic`` at commit d940a74, at every locked corner.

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
     - 0.8685 V
     - +0.00 %
     - 43.4 nA
     - 43.8 nA
     - 1.19 V
     - 187 us
     - 102.8 %
   * - tt_m20
     - 0.8625 V
     - -0.69 %
     - 34.1 nA
     - 34.4 nA
     - 1.34 V
     - 279 us
     - 100.8 %
   * - tt_85
     - 0.8672 V
     - -0.15 %
     - 52.2 nA
     - 53.9 nA
     - 1.09 V
     - 127 us
     - 108.1 %
   * - ss_m20
     - 0.9061 V
     - +4.33 %
     - 32.4 nA
     - 32.6 nA
     - 1.40 V
     - 284 us
     - 100.7 %
   * - ss_85
     - 0.9102 V
     - +4.80 %
     - 49.8 nA
     - 50.6 nA
     - 1.18 V
     - 178 us
     - 102.8 %
   * - ff_m20
     - 0.8169 V
     - -5.94 %
     - 36.0 nA
     - 36.4 nA
     - 1.21 V
     - 188 us
     - 103.8 %
   * - ff_85
     - 0.8222 V
     - -5.33 %
     - 55.0 nA
     - 58.8 nA
     - 1.04 V
     - 117 us
     - 109.8 %
   * - sf_m20
     - 0.8843 V
     - +1.82 %
     - 33.2 nA
     - 33.5 nA
     - 1.36 V
     - 292 us
     - 100.6 %
   * - sf_85
     - 0.8887 V
     - +2.33 %
     - 51.0 nA
     - 53.6 nA
     - 1.10 V
     - 132 us
     - 107.5 %
   * - fs_m20
     - 0.8396 V
     - -3.33 %
     - 35.0 nA
     - 35.3 nA
     - 1.34 V
     - 265 us
     - 100.9 %
   * - fs_85
     - 0.8446 V
     - -2.75 %
     - 53.5 nA
     - 54.7 nA
     - 1.10 V
     - 120 us
     - 108.9 %

The same run gives these figures at every corner: VREF settles within 1 % in 154 us to 163 us after the step, VREF at a 1.5 V rail lies within 0.06 % of its value at 2.0 V, VREF at 3.3 V within 0.9 mV of its value at 2.0 V, REF_OK stays below 71 uV for 20 us after the step has passed 1.0 V, and REF_OK follows the falling rail within 1 uV.

The table below compares these results with the budgets of the plan.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - Result
   * - VREF spread over the eleven corners
     - plus or minus 6 % of tt
     - +4.80 % (ss_85) to -5.94 % (ff_m20)
   * - Reference and ready detector at a 2.0 V rail
     - 60 nA with the tail's bias
     - 55.0 nA at most (ff_85)
   * - VREF at a 1.5 V rail
     - within 1 % of settled
     - 0.06 % at most
   * - Loop current when REF_OK rises
     - within 5 % of settled
     - 100.6 % to 109.8 %, over at the 85 C corners

REF_OK rises 117 us (ff_85) to 292 us (sf_m20) after the step. At the 85 C corners it rises before VREF is within 1 %, with the loop current 4.9 % (tt_85) to 9.8 % (ff_85) above its settled value, so the plan's 5 % is missed there (``signoff/pending``). The loop then overshoots after the kick, and a reference above its settled point delays V_on rather than bringing it early, which is the failure that the ready detector guards against. A slower timer would meet the 5 % hot, but on the extracted monitor at ss_m20 the loop starts late on a 1 V/ms ramp, and REF_OK would then set V_on: with MS at W/L = 1/80 and the timer at a fifth of the loop current, REF_OK rose at a 2.48 V rail and V_on was 2.49 V, and with MS at 1/40 REF_OK rose at 2.28 V against a V_on of 2.29 V (ngspice on the extraction of commit 72a3d25 with MS changed). With MS at 1/20 REF_OK rises at 2.04 V there and V_on is 2.27 V. VREF follows the threshold of the NMOS, and the process alone moves that threshold by about plus or minus 45 mV at one temperature (``doc/extraction.rst``), which the design cannot remove.

4 Mismatch
==========

The predicted sigma of VREF is checked against the kit's mismatch library over the fixed seeds 1 to 40 at tt by ``tests/refsigma.test``, for the drawn units and for the least units, within 20 %. Over 40 samples a sigma is itself known to about 11 % (one sigma), so 200 seeds were run once as well with ``tool/atalaia refsigma NETLIST -samples 200``. The table below gives the figures of these runs at commit a5d8f3f, whose reference cell is that of commit 72a3d25.

.. list-table::
   :header-rows: 1

   * - Units
     - Predicted
     - 40 samples
     - Predicted over measured
     - 200 samples
     - Predicted over measured
   * - drawn (section 2)
     - 12.39 mV
     - 15.05 mV
     - 0.823
     - 13.49 mV
     - 0.918
   * - least
     - 17.50 mV
     - 21.52 mV
     - 0.813
     - not run
     -

The first reference (pair ratio 4, W/L = 2/40 mirror, the netlist of commit a6f671e) gave 10.49 mV predicted against 11.45 mV over 200 seeds (0.916) with the same command, and 13.0 mV over 40 samples of the reference bench. The prediction runs about 8 % low at both designs, and the part that it leaves out was not found.

The reference bench itself was not run over 40 samples for this cell. The Monte Carlo above reads VREF after the bench's own 1 V/ms rise to 2.0 V, held 2 ms instead of the bench's 0.4 ms.

On the whole monitor the schematic's v_on_sigma over 40 samples of the trip bench at tt is 40.9 mV against the 60 mV row, from ``signoff sim signoff/onoff_monitor.toml trip --schematic`` at commit a5d8f3f, and 30.8 mV on the extraction in the CI run of commit f38aadf. 13.5 mV of VREF is 31.5 mV of V_on through k = 3/7.

5 Limits of use
===============

A fast rise of the rail restarts the start-up kick through its coupling capacitor, and the kick clears the REF_OK timer, so REF_OK drops for a few hundred microseconds after a rise of more than about a threshold in a few microseconds. On a rail that rises at 1 V/ms REF_OK is asserted between 1.04 V and 1.40 V on the schematic (section 3), and later on the extracted monitor, close below V_on at the -20 C corners. There, mismatch can put REF_OK after the comparator's trip point on a 1 V/ms rail, and on a faster rail REF_OK comes after it at nominal too. VCTR then rises with REF_OK, above V_on (on a fast rail only at the top of the rail), and the first cycle's hysteresis grows by the same amount. Later cycles trip at the comparator's V_on, because REF_OK holds through the load discharge.
