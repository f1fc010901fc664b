* divider case: a stack whose tap is no port
* ------------------------------------------------------------------------------
* divider_no_tap.spice   three elements between the rails only
* ------------------------------------------------------------------------------

.subckt divider VDC VSS
XE1      VSS    VSS    VCRESC VCRESC sg13_hv_pmos w=2u l=1u ng=1 m=1
XE2      VCRESC VCRESC E2     E2   sg13_hv_pmos w=2u l=1u ng=1 m=1
XE3      E2     E2     VDC    VDC  sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends divider

.end
