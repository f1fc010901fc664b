* divider case: a netlist with the capacitor cell and no divider
* ------------------------------------------------------------------------------
* divider_missing.spice   divider_cap alone
* ------------------------------------------------------------------------------

.subckt divider_cap VDC VSS VCRESC
XCH      VDC    VCRESC cap_cmim w=23.85u l=23.85u
XCL      VCRESC VSS    cap_cmim w=27.27u l=27.27u
.ends divider_cap

.end
