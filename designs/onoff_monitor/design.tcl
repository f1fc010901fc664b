# ------------------------------------------------------------------------------
# design.tcl   on/off monitor design inputs
# ------------------------------------------------------------------------------

kit ihp-sg13g2

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
# The gate sweep starts at -0.3 V so that the weak-inversion maximum of gm/I_D
# stays inside it at the fast hot corners.

corners      {tt ss ff sf fs}
temperatures {-20 27 85}

extraction sg13_hv_nmos width 5.0 lengths {0.45 1 2 5 10} vds 1.0 sweep {-0.3 2.0 0.002}
extraction sg13_hv_pmos width 5.0 lengths {0.4 1 2 5 10}  vds 1.0 sweep {-0.3 2.0 0.002}

# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------
# Pairs at tt and 27 C, one ngspice run for each seed and gate size (W L, um).

mismatch sg13_hv_nmos sizes {{1 1} {2 2} {4 4} {1 5}} seeds 40
mismatch sg13_hv_pmos sizes {{1 1} {2 2} {4 4} {1 5}} seeds 40

# ------------------------------------------------------------------------------
# Hand design
# ------------------------------------------------------------------------------
# Held until the solver writes the sizing. k = 7/12 is a stack of twelve
# divider elements tapped at the seventh. B and the mirror unit are the
# document's. tail_current is in A.

monitor vref 1.2 k 0.5833 B 15 tail_current 40e-9 \
    pair {sg13_hv_nmos 20 1} tail {sg13_hv_nmos 10 1} mirror {sg13_hv_pmos 1 5}

# ------------------------------------------------------------------------------
# Small reference
# ------------------------------------------------------------------------------
# The cell of cells.spice for the solver's loop model: a pair ratio of 16,
# and strings of 12 (MR) and 22 (MD) units of W = 0.5 um, L = 7.5 um, which
# the model takes from the L = 5 um rows of the table. The pair is given by
# its least unit, whose W/L the scaled unit of reference_sizing.tcl keeps.

reference pair {sg13_hv_nmos 1 5} pair_ratio 16 \
    resistor {sg13_hv_nmos 0.5 7.5 12} diode {sg13_hv_nmos 0.5 7.5 22} \
    table_length 5 target_current 10e-9

# ------------------------------------------------------------------------------
# Reference units
# ------------------------------------------------------------------------------
# tool/atalaia refsize scales each group's unit at constant W/L from these
# least sizes, for the least gate area that holds sigma_target of VREF. The
# target is the reference's share of the V_on sigma, 30 mV through k = 3/7,
# less a little for the divider.

reference_units \
    groups {
        mirror {sg13_hv_pmos 0.5 40  {XMP1 XMP2 XMP3 XMPT}}
        pair   {sg13_hv_nmos 1   5   {XM1 XM2}}
        string {sg13_hv_nmos 0.5 7.5 {XMR XMD}}
    } \
    sigma_target 12.5e-3 \
    grid         0.01

# ------------------------------------------------------------------------------
# Solver grid
# ------------------------------------------------------------------------------
# Units are W L in um, capacitances in F (oxide per um^2). The divider
# element is a diode-connected sg13_hv_pmos in its own well, as wide as the
# 150 nA at a 3.3 V rail allows with margin (58 nA at ff_85 for W = 2 um). Its
# tap follows a ramp on two MIM capacitors to the rails, whose total the
# solver picks from tap_capacitances. Every node of the stack but the rails
# also carries an n-well junction to VSS (12 fF to 13 fF at 0 V to 2 V of
# reverse bias for the drawn 2.92 um by 4.54 um well, from the kit's ddnwpsub
# model), which no simulated netlist holds. inner_shunt, the design value of
# that shunt, is zero, because at -20 C the elements carry too little to pull
# the inner nodes and the tap does not see their wells. Sized for a quarter of
# the well (2.5 fF), the tap led by up to 9 mV on the schematic at -20 C, and
# V_off moved by 21 mV after 200 ms at the top of the rail (hold bench). At
# 85 C the wells make the tap lag by up to 5 mV (divider deck, trip_wells).
# The solver holds the lag with the shunts off their design value by
# inner_shunt_tolerance, 5 fF, which is not the whole well. Its lag model
# draws a shunt's charge through the tap at every corner, which holds hot but
# is pessimistic cold, where it rejects every total up to 3 pF for 12.5 fF
# (divider_deck-model-2). The pair's gate is counted on the tap with
# oxide_capacitance,
# the pair's effective gate capacitance per um^2 at its operating point,
# 3.3 fF for the 2 um^2 pair in an ngspice AC run at tt and a 2.1 V rail,
# well below the oxide's 4.65 fF/um^2 because the tail node follows the gate.
# The tail is built of units of the reference's M1 shape (W/L = 0.8), so I_T
# is a whole multiple of the loop current.
# The latch node's capacitance is load_capacitance per um^2 of mirror and copy
# gate plus node_capacitance. rate_scale is the slow-passage constant K that
# `tool/atalaia rate` fitted at tt from the trip_static bench at 0.1 V/ms and
# 1 V/ms on a B = 6.5 candidate, where it held 0.3 V/ms within 15 %. The same
# fit on the extracted monitor gave 32.8 for the B = 15/2 pick, 41.2 for the
# B = 8 one with 32.2 fF of compensation and 24.9 with 13.0 fF, where it holds
# the 50 mV/us fall within 19 %. With the tap-capacitor divider it gave 9.35,
# and the fall, which the reference's sag on the discharge now dominates, is
# 69 % over the law (rate-bench-2, a listed miss).
# mirror_efficiency scales B in equations 22 and 23, so that the static
# hysteresis of that candidate matched trip_static at tt.
# divider_parasitics are the wiring capacitors of the laid-out stack, {node
# node farads} with 0 for VSS, 7 for the rail and 3 for the tap, summed per
# net with `tool/atalaia wiring` from `signoff extract` of the monitor with
# the divider and divider_cap tiles of this sizing. The tap's couplings to OFF
# and ON are counted to the rail, because both latch nodes sit a diode below
# it until V_on, its coupling to TAIL, which follows the tap, is left out, and
# every other coupling to a node outside the divider is counted to VSS, VCTR's
# too, which is low while the rail rises to V_on. Most of the tap's 28.6 fF to
# VSS is the top plates' wiring down the side of divider_cap, and it is nearly
# balanced by its 15.9 fF to the rail. The monitor's channel routes the tap on
# another lane for some heights of divider_cap (19.9 fF to the rail and 0.1 fF
# to OFF with a 27.43 um XCL), so these hold for the drawn size alone.
# layout_offsets are what the extracted monitor adds to the model's trip
# points, {corner V_on V_off static, V_on V_off at 1 V/ms} in V: trip_static
# and trip of the signoff run at commit 61d0956 less the predicted table of
# that commit's pick (B = 15/2, one pair unit, 29.4 fF compensation). The
# model put the static hysteresis 5 mV to 25 mV above the extraction, and at
# 85 C the 1 V/ms hysteresis 65 mV to 75 mV above it, so with the offsets the
# solver sees the layout's own windows. They hold near the pick they were
# measured on, so the grid keeps that pick's pair, tail and 800 fF divider
# elements and solves B and the mirror alone. They were measured before the
# tap's couplings to OFF and ON were counted to the rail, which cut the
# compensation from 32.2 fF to 13.0 fF and moved the 1 V/ms trip points by up
# to 100 mV, and were not measured again, nor with the tap capacitors that
# replaced the ladder. tool/atalaia predict and the agreement test leave them
# out. The full grid with the offsets picked one tail unit and B = 9, whose
# latch is five times slower than the one measured. The static V_on at 85 C
# of the run they come from was read partly on the 1 V/ms ramp after the
# sweep window of trip_static, which was then too narrow. Measured again on
# the B = 8 pick with the window opened to 150 mV either side, the offsets
# move by up to 20 mV; with those the solver keeps B = 8 and takes the 1 um
# by 2 um mirror unit as the closest candidate, which was not drawn
# (atalaia:solver_windows). With the tap capacitors it took the 1 um by 2 um
# unit again, so the grid holds the drawn 1 um by 1 um unit while the divider
# is judged against the first comparator.
# The boost is a hand choice, not solved. Its MOS capacitor from the tail node
# to the rail draws boost_oxide (F/um^2, from an ngspice transient at tt) times
# its gate area times the slope through the pair while the rail falls, 50 nA
# at 50 mV/us, and takes as much from the tail on a rise. Three units would
# hold the turnoff bench within 2 us at every corner, but the slower rising
# edge then draws 3.24 pC from the storage rail at sf_m20, so two are used.

solver \
    pair_types         {n} \
    pair_units         {{2 1}} \
    pair_counts        {1} \
    tail_unit          {4 5} \
    tail_units         {5} \
    b_values           {2 2.5 3 3.5 4 4.5 5 5.25 5.5 5.75 6 6.25 6.33 6.5 6.67 6.75 7 7.33 7.5 8 9 10 11 12} \
    unit_limit         20 \
    mirror_units       {{1 1}} \
    stack_sizes        {7} \
    element            {sg13_hv_pmos 2 1} \
    tap_capacitances   {0.5e-12 1e-12 1.5e-12 2e-12 3e-12} \
    inner_shunt        0 \
    inner_shunt_tolerance 5e-15 \
    tap_wiring         0 \
    oxide_capacitance  1.7e-15 \
    load_capacitance   5e-15 \
    node_capacitance   70e-15 \
    rate_scale         9.6 \
    mirror_efficiency  0.86 \
    mismatch_sigmas    0.25 \
    reference_mirror   {sg13_hv_pmos 2 40} \
    boost_unit         {10 11.4} \
    boost_units        2 \
    boost_oxide        4.4e-15 \
    layout_offsets {
        {tt      -0.0058 +0.0192 -0.0007 +0.0242}
        {tt_m20  +0.0202 +0.0265 +0.0393 +0.0027}
        {tt_85   -0.0144 +0.0003 -0.0584 +0.0123}
        {ss_m20  +0.0233 +0.0279 +0.0194 +0.0156}
        {ss_85   -0.0174 -0.0026 -0.0590 +0.0060}
        {ff_m20  +0.0353 +0.0409 +0.0284 +0.0430}
        {ff_85   -0.0141 +0.0056 -0.0515 +0.0152}
        {sf_m20  +0.0155 +0.0226 +0.0339 +0.0019}
        {sf_85   -0.0172 -0.0009 -0.0579 +0.0075}
        {fs_m20  +0.0244 +0.0305 +0.0439 +0.0051}
        {fs_85   -0.0125 +0.0025 -0.0565 +0.0179}
    } \
    divider_parasitics {
        {0 1  2.13e-15} {1 7  3.51e-15} {1 2  0.71e-15} {1 3  0.07e-15} {1 4  1.26e-15}
        {1 5  0.09e-15} {1 6  0.17e-15} {0 2  0.47e-15} {2 7  0.01e-15} {2 3  0.72e-15}
        {2 4  0.04e-15} {2 5  0.03e-15} {2 6  1.38e-15} {0 3 28.64e-15} {3 7 15.90e-15}
        {3 4  2.91e-15} {3 5  0.06e-15} {3 6  0.13e-15} {0 4  0.90e-15} {4 7  0.19e-15}
        {4 5  3.93e-15} {4 6  0.11e-15} {0 5  0.71e-15} {5 7  0.06e-15} {5 6  3.75e-15}
        {0 6  0.89e-15} {6 7  0.73e-15}
    }
