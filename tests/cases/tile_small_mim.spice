* tile case: a MIM capacitor below the kit's least side
* ------------------------------------------------------------------------------
* tile_small_mim.spice   a transistor and a capacitor too small to draw
* ------------------------------------------------------------------------------

.subckt hyst_mirror D1 D2 VDC
XM4_1 D1 D1 VDC VDC sg13_hv_pmos w=1u l=1u ng=1 m=1
XC1   D1 D2 cap_cmim w=1u l=1u
.ends hyst_mirror

.end
