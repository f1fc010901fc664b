* divider case: a stack element of a model the kit does not hold
* ------------------------------------------------------------------------------
* divider_unknown_model.spice   three elements, one of sg13_hv_pmoz
* ------------------------------------------------------------------------------

.subckt divider VDC VSS VCRESC
XE1      VSS    VSS    VCRESC VCRESC sg13_hv_pmos w=2u l=1u ng=1 m=1
XE2      VCRESC VCRESC E2     E2   sg13_hv_pmoz w=2u l=1u ng=1 m=1
XE3      E2     E2     VDC    VDC  sg13_hv_pmos w=2u l=1u ng=1 m=1
.ends divider

.end
