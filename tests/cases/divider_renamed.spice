* divider case: a stack whose inner net is not named E1
* ------------------------------------------------------------------------------
* divider_renamed.spice   three elements tapped two up, inner net MID
* ------------------------------------------------------------------------------

.subckt divider VDC VSS VCRESC
XE1      VSS    VSS    MID    MID  sg13_hv_pmos w=2u l=1u ng=1 m=1
XE2      MID    MID    VCRESC VCRESC sg13_hv_pmos w=2u l=1u ng=1 m=1
XE3      VCRESC VCRESC VDC    VDC  sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends divider

.end
