* wiring case: the latch pair of wiring_latch.spice, every line reversed
* ------------------------------------------------------------------------------
* wiring_latch_reversed.spice   same capacitors, nodes and lines in the other order
* ------------------------------------------------------------------------------

.subckt latch D1 D2 VDC
Rsubstrate 0 untied_substrate 1m
Rfloat0 0 net_float 1e15
Cw7 net_float VDC 1.2e-15
Cw6 untied_substrate VDC 7e-16
Cw5 untied_substrate D2 5e-16
Cw4 VDC D2 2e-14
Cw3 D2 D1_1 3e-15
Cw2 untied_substrate D1_1 2e-15
Cw1 VDC D1 10f
Cw0 D2 D1 1.5e-14
Rw0 D1_1 D1 12.5
X1 VDC D2 D1 VDC sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X0 VDC D1 D2 VDC sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
.ends latch
