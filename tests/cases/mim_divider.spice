* MIM capacitors of the earlier divider, and the least one
* ------------------------------------------------------------------------------
* mim_divider.spice   the earlier divider's eight cap_cmim, and a 1.54 um square
* ------------------------------------------------------------------------------

.subckt mim_divider VDC VSS VCRESC
XC1      E1     VSS    cap_cmim w=23.04u l=23.04u
XC2      E2     E1     cap_cmim w=23.04u l=23.04u
XC3      VCRESC E2     cap_cmim w=23.04u l=23.04u
XC4      E4     VCRESC cap_cmim w=23.04u l=23.04u
XC5      E5     E4     cap_cmim w=23.04u l=23.04u
XC6      E6     E5     cap_cmim w=23.04u l=23.04u
XC7      VDC    E6     cap_cmim w=23.04u l=23.04u
XCX      VDC    VCRESC cap_cmim w=1.79u l=1.79u
.ends mim_divider

.subckt mim_least A B
XC1 A B cap_cmim w=1.54u l=1.54u
.ends mim_least

.end
