* tile case: NMOS and PMOS of several sizes, internal nets, a long and a wide device
* ------------------------------------------------------------------------------
* tile_mixed.spice   inverter pair, a pair array, a long PMOS and a wide NMOS
* ------------------------------------------------------------------------------

.subckt mixed VDC VSS IN OUT
XP1   MID  IN   VDC VDC sg13_hv_pmos w=1u l=1u ng=1 m=1
XN1   MID  IN   VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XP2   OUT  MID  VDC VDC sg13_hv_pmos w=1u l=1u ng=1 m=1
XN2   OUT  MID  VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XA_1  TAIL IN   VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XA_2  TAIL IN   VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XB_1  OUT  TAIL VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XB_2  OUT  TAIL VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XL    TAIL MID  VDC VDC sg13_hv_pmos w=0.5u l=80u ng=1 m=1
XW    VSS  OUT  VSS VSS sg13_hv_nmos w=10u l=2u ng=1 m=1
XE1   E1   E1   VDC VDC sg13_hv_pmos w=1u l=10u ng=1 m=1
XE2   OUT  OUT  E1  E1  sg13_hv_pmos w=1u l=10u ng=1 m=1
.ends mixed

.end
