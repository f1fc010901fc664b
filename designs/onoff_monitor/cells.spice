* ------------------------------------------------------------------------------
* cells.spice   hand-drawn cells of the on/off monitor
* ------------------------------------------------------------------------------
* atalaia netlist copies these cells into the monitor netlist unchanged.

* ------------------------------------------------------------------------------
* Small reference
* ------------------------------------------------------------------------------
* VREF is the gate-source voltage of the diode string MD held at a fixed
* inversion level, where its falling threshold and its rising n phi_t F(i_f)
* term cancel. The level is set by ratios only: the string MR, in triode
* under the same gate, must drop the phi_t ln 16 that the pair M1 and M2
* (sixteen units) puts on X. MR and MD are strings of one NMOS unit, and their
* counts (12 and 22) were set by a temperature sweep at tt. The ratio of 16
* rather than 4 halves the gain from the pair's offset to VREF.
* The tool scales the units of three groups (PMOS mirror, pair, strings) at
* constant W/L for the least gate area that holds the predicted sigma of VREF
* (tool/lib/refsigma.tcl), and writes their sizes in braces below. The PMOS
* mirror and the long devices of the start-up and the ready detector are
* single devices: as strings of four short units their inner nodes made
* ngspice stop on a too-small time step at VBN or at the string's node in
* the startup, turnoff, glitch, trip_static and reference_fall benches.
* VBP biases PMOS copies elsewhere. NMOS copies outside the reference take
* VBT, the diode MT fed by MPT, and never VBN. Their drains move with the
* rail, and on VBN their couplings held VREF 0.4 % low on a 50 mV/us fall. MT
* is of the comparator's tail unit, so the tail is a whole multiple of the
* loop current.
* MK cascodes the M2 array from VREF, because the array's drains on VBP drew
* a few percent of the loop current on a 1 V/ms ramp of the rail.
* KICK pulls VBP down through MS until VBN rises and KD discharges it. KD is
* weak (W/L = 1/8), so the kick lets go only once the loop current is near
* its settled value; a stronger KD let go early, and the loop then took
* milliseconds to climb at -20 C. MS is W/L = 1/20: at 1/80, on the
* extracted monitor at ss_m20, it could not pull VBP down against VBP's
* wiring to the rising rail, the loop started only at a 1.83 V rail of a
* 1 V/ms ramp, and REF_OK, not the comparator, then set V_on (2.49 V). CK lifts KICK on a fast rise of the rail. On
* a slow rise KU, a copy of the current in the diode string S1 to S7, holds
* KICK up while the reference is off.

.subckt reference VDC VSS VREF VBN VBP KICK VBT
XMP1     VBN    VBP    VDC    VDC  sg13_hv_pmos w={mirror_w} l={mirror_l} ng=1 m=1
XMP2     VBP    VBP    VDC    VDC  sg13_hv_pmos w={mirror_w} l={mirror_l} ng=1 m=1
XMP3     VREF   VBP    VDC    VDC  sg13_hv_pmos w={mirror_w} l={mirror_l} ng=1 m=1
XMPT     VBT    VBP    VDC    VDC  sg13_hv_pmos w={mirror_w} l={mirror_l} ng=1 m=1
XM1      VBN    VBN    VSS    VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_1    Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_2    Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_3    Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_4    Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_5    Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_6    Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_7    Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_8    Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_9    Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_10   Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_11   Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_12   Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_13   Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_14   Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_15   Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XM2_16   Y      VBN    X      VSS  sg13_hv_nmos w={pair_w} l={pair_l} ng=1 m=1
XMT      VBT    VBT    VSS    VSS  sg13_hv_nmos w={tail_w} l={tail_l} ng=1 m=1
XMK      VBP    VREF   Y      VSS  sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XMR_1    X      VREF   R1     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMR_2    R1     VREF   R2     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMR_3    R2     VREF   R3     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMR_4    R3     VREF   R4     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMR_5    R4     VREF   R5     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMR_6    R5     VREF   R6     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMR_7    R6     VREF   R7     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMR_8    R7     VREF   R8     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMR_9    R8     VREF   R9     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMR_10   R9     VREF   R10    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMR_11   R10    VREF   R11    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMR_12   R11    VREF   VSS    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_1    VREF   VREF   D1     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_2    D1     VREF   D2     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_3    D2     VREF   D3     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_4    D3     VREF   D4     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_5    D4     VREF   D5     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_6    D5     VREF   D6     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_7    D6     VREF   D7     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_8    D7     VREF   D8     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_9    D8     VREF   D9     VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_10   D9     VREF   D10    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_11   D10    VREF   D11    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_12   D11    VREF   D12    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_13   D12    VREF   D13    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_14   D13    VREF   D14    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_15   D14    VREF   D15    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_16   D15    VREF   D16    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_17   D16    VREF   D17    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_18   D17    VREF   D18    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_19   D18    VREF   D19    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_20   D19    VREF   D20    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_21   D20    VREF   D21    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMD_22   D21    VREF   VSS    VSS  sg13_hv_nmos w={string_w} l={string_l} ng=1 m=1
XMS      VBP    KICK   VSS    VSS  sg13_hv_nmos w=0.5u l=10u ng=1 m=1
XCK      VDC    KICK   VDC    VDC  sg13_hv_pmos w=5u l=5u ng=1 m=1
XKD      KICK   VBN    VSS    VSS  sg13_hv_nmos w=0.5u l=4u ng=1 m=1
XKU      KICK   S1     VDC    VDC  sg13_hv_pmos w=0.5u l=10u ng=1 m=1
XS1      S1     S1     VDC    VDC  sg13_hv_pmos w=0.5u l=5u ng=1 m=1
XS2      S2     S2     S1     S1   sg13_hv_pmos w=0.5u l=5u ng=1 m=1
XS3      S3     S3     S2     S2   sg13_hv_pmos w=0.5u l=5u ng=1 m=1
XS4      S4     S4     S3     S3   sg13_hv_pmos w=0.5u l=5u ng=1 m=1
XS5      S5     S5     S4     S4   sg13_hv_pmos w=0.5u l=5u ng=1 m=1
XS6      S6     S6     S5     S5   sg13_hv_pmos w=0.5u l=5u ng=1 m=1
XS7      VSS    VSS    S6     S6   sg13_hv_pmos w=0.5u l=5u ng=1 m=1
.ends reference

* ------------------------------------------------------------------------------
* Ready detector
* ------------------------------------------------------------------------------
* A timer rather than a current comparator, because a weak-inversion current
* cannot be compared to 5 % against the mismatch of the copies. While KICK is
* high, RST holds EN at VSS and SET holds OKB up. Then MC, a fifth of the
* loop current, charges the timer capacitor on EN (timer_cap, a cell of its
* own). MCN is a quarter of MT, and MC 0.8 of its diode MCD. At a quarter
* REF_OK rose at ff_85 with the loop current 5.0 % above its settled value.
* MC is mirrored from its own leg (MCN, MCD) and not from VBP, because its gate,
* with EN held by the capacitor, drew nearly the whole loop current from VBP
* on a 50 mV/us fall of the rail and pulled VREF 27 mV low. REF_OK rises once
* EN passes the threshold of IN, a few hundred microseconds after a step,
* when the reference has settled. IP and IN invert EN, so OKB sits at the
* rail whenever EN is low, at any rail. IN is long for its leakage. Once OKB
* starts to fall, EP lifts EN with up to the leg's current through EL, so OKB
* snaps and IP and IN, and the gates that OKB drives, conduct only briefly. EL
* is off while the reference is off, so this feedback cannot set a wrong state
* at power-on. EN keeps its charge while the rail falls, so REF_OK holds down
* to a low rail, and the next start-up kick clears it. EN, which rises slowly
* before REF_OK, enables the comparator's tail, and OKB is REF_OK inverted.

.subckt ref_ok VDC VSS VBT KICK REF_OK EN OKB
XMCN     MG     VBT    VSS    VSS  sg13_hv_nmos w=1u l=5u ng=1 m=1
XMCD     MG     MG     VDC    VDC  sg13_hv_pmos w=0.5u l=40u ng=1 m=1
XMC      EN     MG     VDC    VDC  sg13_hv_pmos w=0.5u l=50u ng=1 m=1
XRST     EN     KICK   VSS    VSS  sg13_hv_nmos w=1u l=1u ng=1 m=1
XSET     VDC    KICK   OKB    VSS  sg13_hv_nmos w=1u l=1u ng=1 m=1
XIP      OKB    EN     VDC    VDC  sg13_hv_pmos w=0.5u l=20u ng=1 m=1
XIN      OKB    EN     VSS    VSS  sg13_hv_nmos w=1u l=4u ng=1 m=1
XEP      EN     OKB    EPS    VDC  sg13_hv_pmos w=1u l=1u ng=1 m=1
XEL      EPS    MG     VDC    VDC  sg13_hv_pmos w=0.5u l=40u ng=1 m=1
XCB      VDC    OKB    VDC    VDC  sg13_hv_pmos w=5u l=5u ng=1 m=1
XOP      REF_OK OKB    VDC    VDC  sg13_hv_pmos w=1u l=1u ng=1 m=1
XON      REF_OK OKB    VSS    VSS  sg13_hv_nmos w=1u l=1u ng=1 m=1
XCO      VSS    REF_OK VSS    VSS  sg13_hv_nmos w=2u l=2u ng=1 m=1
.ends ref_ok

* ------------------------------------------------------------------------------
* Timer capacitor
* ------------------------------------------------------------------------------
* A MIM capacitor rather than a MOS gate, because a gate below its threshold
* gives a fraction of its oxide capacitance. It is a cell of its own, so that
* the monitor can lay it over the transistors of other parts.

.subckt timer_cap EN VSS
XCT      EN     VSS    cap_cmim w=23u l=23u
.ends timer_cap
