* wiring case: a latch pair as signoff extracts it, with one net split by a wire
* ------------------------------------------------------------------------------
* wiring_latch.spice   two cross-coupled units, capacitors in one order
* ------------------------------------------------------------------------------
* By hand: D1 30 fF (2 to VSS), D2 38.5 fF (0.5 to VSS), VDC 31.9 fF (0.7 to
* VSS, 1.2 to a floating piece).

.subckt latch D1 D2 VDC
X0 VDC D1 D2 VDC sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X1 VDC D2 D1 VDC sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
Rw0 D1 D1_1 12.5
Cw0 D1 D2 1.5e-14
Cw1 D1 VDC 10f
Cw2 D1_1 untied_substrate 2e-15
Cw3 D1_1 D2 3e-15
Cw4 D2 VDC 2e-14
Cw5 D2 untied_substrate 5e-16
Cw6 VDC untied_substrate 7e-16
Cw7 VDC net_float 1.2e-15
Rfloat0 net_float 0 1e15
Rsubstrate untied_substrate 0 1m
.ends latch
