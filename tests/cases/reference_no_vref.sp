* reference case: a bench that prints no V_ref
* ------------------------------------------------------------------------------
* reference_no_vref.sp   reference bench with its V_ref line missing
* ------------------------------------------------------------------------------

VDD   VDC 0 2.0
XREF  VDC 0 VREF VBN VBP KICK VBT reference
XOK   VDC 0 VBP KICK REF_OK EN OKB ref_ok

.control
op
let i_rail_2v0 = -i(vdd) * 1e9
echo "i_rail_2v0 = $&i_rail_2v0"
.endc

.end
