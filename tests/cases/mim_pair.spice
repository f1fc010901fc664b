* Two equal MIM capacitors, in both orders
* ------------------------------------------------------------------------------
* mim_pair.spice   the same pair of cap_cmim written in either order
* ------------------------------------------------------------------------------

.subckt mim_pair A B C
XA A B cap_cmim w=10u l=10u
XB B C cap_cmim w=10u l=10u
.ends mim_pair

.subckt mim_pair_swapped A B C
XB B C cap_cmim w=10u l=10u
XA A B cap_cmim w=10u l=10u
.ends mim_pair_swapped

.end
