* monitor case: no onoff_monitor subcircuit
* ------------------------------------------------------------------------------
* monitor_missing_top.spice   tiles without the top level that places them
* ------------------------------------------------------------------------------

.subckt divider VDC VSS VCRESC
XE1 VCRESC VSS VCRESC VCRESC sg13_hv_pmos w=1u l=5u ng=1 m=1
.ends divider

.end
