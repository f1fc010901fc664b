* divider_generator: second divider attempt, a current-biased generator
* ------------------------------------------------------------------------------
* divider_generator.spice   rising-voltage generator from a reference copy
* ------------------------------------------------------------------------------
* After Figure 34 of 'RF-Powered Integrated Temperature Sensor' (section
* 3.6), from HV devices. MG copies twice the reference current from VBP into
* two PMOS diodes and a copy of the reference's MD string, so VCRESC rises
* with the rail once the diodes conduct and stops at VREF plus n phi_t ln 2.
* The rail at which VCRESC passes VREF rests on the two diodes' thresholds.
* Run with generator_probe.sp beside it.

.subckt generator VDC VSS VCRESC VBP
XMG_1    G1     VBP    VDC    VDC  sg13_hv_pmos w=2u l=40u ng=1 m=1
XMG_2    G1     VBP    VDC    VDC  sg13_hv_pmos w=2u l=40u ng=1 m=1
XD1      G2     G2     G1     G1   sg13_hv_pmos w=8u l=5u ng=1 m=1
XD2      VCRESC VCRESC G2     G2   sg13_hv_pmos w=8u l=5u ng=1 m=1
XR_1     VCRESC VCRESC R1     VSS  sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XR_2     R1     VCRESC R2     VSS  sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XR_3     R2     VCRESC R3     VSS  sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XR_4     R3     VCRESC R4     VSS  sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XR_5     R4     VCRESC R5     VSS  sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XR_6     R5     VCRESC R6     VSS  sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XR_7     R6     VCRESC R7     VSS  sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XR_8     R7     VCRESC R8     VSS  sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XR_9     R8     VCRESC R9     VSS  sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XR_10    R9     VCRESC VSS    VSS  sg13_hv_nmos w=0.5u l=15u ng=1 m=1
.ends generator

.end
