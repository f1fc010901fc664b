* tile case: a transistor of a model that is not in the kit
* ------------------------------------------------------------------------------
* tile_nokit_nmos.spice   mixed tile with a made-up NMOS model name
* ------------------------------------------------------------------------------

.subckt hyst_mirror D1 D2 VDC VSS
XM4_1 D1 D1 VDC VDC sg13_hv_pmos w=1u l=1u ng=1 m=1
XM1   D1 D2 VSS VSS nokit_nmos w=1u l=1u ng=1 m=1
.ends hyst_mirror

.end
