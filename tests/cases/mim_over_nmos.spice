* MIM capacitor over a tile of thick-oxide NMOS
* ------------------------------------------------------------------------------
* mim_over_nmos.spice   one cap_cmim laid over four sg13_hv_nmos units
* ------------------------------------------------------------------------------

.subckt mim_nmos_tile D1 D2 VSS
XM1_1 D1 D1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
XM1_2 D1 D1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
XM2_1 D2 D1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
XM2_2 D2 D1 VSS VSS sg13_hv_nmos w=1u l=2u ng=1 m=1
.ends mim_nmos_tile

.subckt mim_over_nmos D1 D2 VSS TOP
XT D1 D2 VSS mim_nmos_tile
XC1 TOP VSS cap_cmim w=30u l=5u
.ends mim_over_nmos

.end
