* MIM capacitor with a garbled width
* ------------------------------------------------------------------------------
* mim_garbled.spice   a cap_cmim whose width is no number
* ------------------------------------------------------------------------------

.subckt mim_series A B C
XC1 A B cap_cmim w=2x3u l=23.04u
XC2 B C cap_cmim w=1.79u l=1.79u
.ends mim_series

.end
