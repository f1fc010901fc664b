* ------------------------------------------------------------------------------
* cells.spice   hand-drawn cells of the on/off monitor
* ------------------------------------------------------------------------------
* atalaia netlist copies these cells into the monitor netlist unchanged.

* ------------------------------------------------------------------------------
* Small reference
* ------------------------------------------------------------------------------
* VREF is the gate-source voltage of the long diode MD held at a fixed
* inversion level, where its falling threshold and its rising n phi_t F(i_f)
* term cancel. The level is set by ratios only: MR, in triode under the same
* gate, must drop the phi_t ln 4 that the pair M1 and M2 (four units) puts on
* X. MD and MR are strings of W = 0.5 um, L = 15 um units, and the MR count was
* set by a temperature sweep. VREF moves with MP3 against MP2 one for one in
* the ratio, so the PMOS mirror is long (L = 40 um) for its mismatch. VBP
* biases PMOS copies elsewhere. NMOS copies outside the reference take VBT, the
* diode MT fed by MPT, and never VBN. Their drains move with the rail, the
* comparator's tail on TAIL and the timer's MCN on a diode to the rail, and on
* VBN their couplings held VREF 0.4 % low on a 50 mV/us fall.
* MK cascodes the M2 array from VREF. The drains of M2 are large and VSS-held,
* and on VBP they drew a few percent of the loop current on a 1 V/ms ramp of
* the rail, which moved VREF by 1 mV to 2 mV. MK is narrow for the same
* reason, because its own drain is on VBP.
* KICK pulls VBP down through MS until VBN rises and KD discharges it. CK lifts
* KICK on a fast rise of the rail. On a slow rise its coupling current is below
* the leakage of KD at 85 C, so KU, a copy of the current in the diode string
* S1 to S7, holds KICK up while the reference is off. KD sinks about five times
* the M1 current, far more than KU gives, and the string draws under 1 nA at a
* 2 V rail.

.subckt reference VDC VSS VREF VBN VBP KICK VBT
XMP1   VBN  VBP  VDC VDC sg13_hv_pmos w=2u l=40u ng=1 m=1
XMP2   VBP  VBP  VDC VDC sg13_hv_pmos w=2u l=40u ng=1 m=1
XMP3   VREF VBP  VDC VDC sg13_hv_pmos w=2u l=40u ng=1 m=1
XMPT   VBT  VBP  VDC VDC sg13_hv_pmos w=2u l=40u ng=1 m=1
XM1    VBN  VBN  VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XMT    VBT  VBT  VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XM2_1  Y    VBN  X   VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XM2_2  Y    VBN  X   VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XM2_3  Y    VBN  X   VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XM2_4  Y    VBN  X   VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XMK    VBP  VREF Y   VSS sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XMR_1  X    VREF R1  VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMR_2  R1   VREF R2  VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMR_3  R2   VREF VSS VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMD_1  VREF VREF D1  VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMD_2  D1   VREF D2  VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMD_3  D2   VREF D3  VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMD_4  D3   VREF D4  VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMD_5  D4   VREF D5  VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMD_6  D5   VREF D6  VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMD_7  D6   VREF D7  VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMD_8  D7   VREF D8  VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMD_9  D8   VREF D9  VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMD_10 D9   VREF VSS VSS sg13_hv_nmos w=0.5u l=15u ng=1 m=1
XMS    VBP  KICK VSS VSS sg13_hv_nmos w=0.5u l=40u ng=1 m=1
XCK    VDC  KICK VDC VDC sg13_hv_pmos w=5u l=5u ng=1 m=1
XKD    KICK VBN  VSS VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
XKU    KICK S1   VDC VDC sg13_hv_pmos w=4u l=10u ng=1 m=1
XS1    S1   S1   VDC VDC sg13_hv_pmos w=1u l=10u ng=1 m=1
XS2    S2   S2   S1  S1  sg13_hv_pmos w=1u l=10u ng=1 m=1
XS3    S3   S3   S2  S2  sg13_hv_pmos w=1u l=10u ng=1 m=1
XS4    S4   S4   S3  S3  sg13_hv_pmos w=1u l=10u ng=1 m=1
XS5    S5   S5   S4  S4  sg13_hv_pmos w=1u l=10u ng=1 m=1
XS6    S6   S6   S5  S5  sg13_hv_pmos w=1u l=10u ng=1 m=1
XS7    VSS  VSS  S6  S6  sg13_hv_pmos w=1u l=10u ng=1 m=1
.ends reference

* ------------------------------------------------------------------------------
* Ready detector
* ------------------------------------------------------------------------------
* A timer rather than a current comparator, because a weak-inversion current
* cannot be compared to 5 % against the mismatch of the copies. While KICK is
* high, RST holds EN at VSS and SET holds OKB up. Then MC, an eighth of the
* reference current, charges CT. MC is mirrored from its own leg (MCN, MCD)
* and not from VBP, because its long gate, with EN held by CT, drew nearly the
* whole loop current from VBP on a 50 mV/us fall of the rail and pulled VREF
* 27 mV low. REF_OK rises once EN passes the threshold of IN, a few hundred
* microseconds after a step, when the reference has settled. IP and IN invert
* EN, so OKB sits at the rail whenever EN is low, at any rail. A latch on
* REF_OK held its wrong state on leakage at 85 C and let VCTR follow a slow
* rail. IN is long for its leakage. Once OKB starts to fall, EP lifts EN with
* up to the leg's current through EL, so OKB snaps and IP and IN, and the
* gates that OKB drives, conduct only briefly. EL is off while the reference
* is off, so this feedback cannot set a wrong state at power-on. CT is a MIM
* capacitor because a MOS gate below its threshold gives a fraction of its
* oxide capacitance. EN keeps its charge while the rail falls, so REF_OK holds
* down to a low rail, and the next start-up kick clears it. EN, which rises
* slowly before REF_OK, enables the comparator's tail, and OKB is REF_OK
* inverted.

.subckt ref_ok VDC VSS VBT KICK REF_OK EN OKB
XMCN   MG     VBT    VSS VSS sg13_hv_nmos w=8u l=10u ng=1 m=1
XMCD   MG     MG     VDC VDC sg13_hv_pmos w=2u l=40u ng=1 m=1
XMC    EN     MG     VDC VDC sg13_hv_pmos w=0.5u l=80u ng=1 m=1
XCT    EN     VSS    cap_cmim w=23u l=23u
XRST   EN     KICK   VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XSET   VDC    KICK   OKB VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XIP    OKB    EN     VDC VDC sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XIN    OKB    EN     VSS VSS sg13_hv_nmos w=1u l=4u ng=1 m=1
XEP    EN     OKB    EPS VDC sg13_hv_pmos w=1u l=1u ng=1 m=1
XEL    EPS    MG     VDC VDC sg13_hv_pmos w=2u l=40u ng=1 m=1
XCB    VDC    OKB    VDC VDC sg13_hv_pmos w=5u l=5u ng=1 m=1
XOP    REF_OK OKB    VDC VDC sg13_hv_pmos w=1u l=1u ng=1 m=1
XON    REF_OK OKB    VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XCO    VSS    REF_OK VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
.ends ref_ok
