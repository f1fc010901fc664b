* divider case: a stack element with a garbled length
* ------------------------------------------------------------------------------
* divider_garbled.spice   three elements, one unreadable
* ------------------------------------------------------------------------------

.subckt divider VDC VSS VCRESC
XE1      VSS    VSS    VCRESC VCRESC sg13_hv_pmos w=2u l=1u ng=1 m=1
XE2      VCRESC VCRESC E2     E2   sg13_hv_pmos w=2u l=1u0 ng=1 m=1
XE3      E2     E2     VDC    VDC  sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends divider

.end
