* divider_bare: first divider attempt, a bare diode stack
* ------------------------------------------------------------------------------
* divider_bare.spice   seven-element stack without capacitors
* ------------------------------------------------------------------------------
* Elements of W = 5 um, L = 1 um, the widest that keeps the stack within its
* 150 nA at a 3.3 V rail at ff_85 (58 nA for W = 2 um in `tool/atalaia
* divider`, which scales with W). The tap follows a ramp on the elements'
* current alone. Run with `tool/atalaia divider` on this file.

.subckt divider VDC VSS VCRESC
XE1      VSS    VSS    E1     E1   sg13_hv_pmos w=5u l=1u ng=1 m=1
XE2      E1     E1     E2     E2   sg13_hv_pmos w=5u l=1u ng=1 m=1
XE3      E2     E2     VCRESC VCRESC sg13_hv_pmos w=5u l=1u ng=1 m=1
XE4      VCRESC VCRESC E4     E4   sg13_hv_pmos w=5u l=1u ng=1 m=1
XE5      E4     E4     E5     E5   sg13_hv_pmos w=5u l=1u ng=1 m=1
XE6      E5     E5     E6     E6   sg13_hv_pmos w=5u l=1u ng=1 m=1
XE7      E6     E6     VDC    VDC  sg13_hv_pmos w=5u l=1u ng=1 m=1
.ends divider

.end
