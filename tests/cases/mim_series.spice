* Two MIM capacitors in series
* ------------------------------------------------------------------------------
* mim_series.spice   a divider cap_cmim and the tap's small one between A, B, C
* ------------------------------------------------------------------------------

.subckt mim_series A B C
XC1 A B cap_cmim w=23.04u l=23.04u
XC2 B C cap_cmim w=1.79u l=1.79u
.ends mim_series

.end
