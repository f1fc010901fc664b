* MIM capacitor below the least size
* ------------------------------------------------------------------------------
* mim_small.spice   a 1 um square cap_cmim, under the 1.54 um least side
* ------------------------------------------------------------------------------

.subckt mim_series A B C
XC1 A B cap_cmim w=1u l=1u
XC2 B C cap_cmim w=1.79u l=1.79u
.ends mim_series

.end
