* wiring case: a capacitor with an unreadable value
* ------------------------------------------------------------------------------
* wiring_garbled.spice   extracted tile with one garbled line
* ------------------------------------------------------------------------------

.subckt latch D1 D2 VDC
X0 VDC D1 D2 VDC sg13_hv_pmos w=1u l=1u
Cw0 D1 D2 1.5e-14
Cw1 D1 VDC 1.0x2e-14
Rsubstrate untied_substrate 0 1m
.ends latch
