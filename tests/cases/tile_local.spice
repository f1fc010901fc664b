* tile case: ports that the level above joins and ports it leaves alone
* ------------------------------------------------------------------------------
* tile_local.spice   two tiles under one top, some ports left open
* ------------------------------------------------------------------------------

.subckt leaf VSS A B C D
XN1   A  B  VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XN2   C  D  VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends leaf

.subckt other VSS P Q
XN3   P  P  VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends other

.subckt top VSS IN
XLEAF VSS IN NB NC ND leaf
XOTH  VSS NB NC other
.ends top

.end
