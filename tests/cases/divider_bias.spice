* divider case: a stack with a bias port and its tap capacitors
* ------------------------------------------------------------------------------
* divider_bias.spice   three elements, the bottom one a mirror copy
* ------------------------------------------------------------------------------
* The bottom element mirrors the diode XB1 on IB. XB1 is a dead end off VSS,
* so the count still finds 1 of 3 elements below the tap.

.subckt divider VDC VSS VCRESC IB
XE1      VCRESC IB     VSS    VSS  sg13_hv_nmos w=2u l=1u ng=1 m=1
XB1      IB     IB     VSS    VSS  sg13_hv_nmos w=2u l=1u ng=1 m=1
XE2      VCRESC VCRESC E2     E2   sg13_hv_pmos w=2u l=1u ng=1 m=1
XE3      E2     E2     VDC    VDC  sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends divider

.subckt divider_cap VSS VCRESC VDC
XCH      VDC    VCRESC cap_cmim w=10u l=10u
XCL      VCRESC VSS    cap_cmim w=10u l=10u
.ends divider_cap

.end
