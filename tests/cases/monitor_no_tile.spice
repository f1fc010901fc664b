* monitor case: an instance whose subcircuit has no tile layout
* ------------------------------------------------------------------------------
* monitor_no_tile.spice   top level placing a block that was never laid out
* ------------------------------------------------------------------------------

.subckt spare_bias VDC VSS OUT
XM1 OUT OUT VSS VSS sg13_hv_nmos w=1u l=5u ng=1 m=1
XM2 OUT OUT VDC VDC sg13_hv_pmos w=1u l=5u ng=1 m=1
.ends spare_bias

.subckt onoff_monitor VDC VSS VCTR
XSPARE VDC VSS VCTR spare_bias
.ends onoff_monitor

.end
