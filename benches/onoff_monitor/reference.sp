* reference: small reference and ready detector of the on/off monitor
* ------------------------------------------------------------------------------
* reference.sp   reference and REF_OK over rail ramps and steps
* ------------------------------------------------------------------------------
* The rail runs through five phases:
*   0     to 2 ms    0 V to 2.0 V at 1 V/ms, REF_OK assertion point
*   2     to 2.4 ms  held at 2.0 V, settled figures
*   2.4   to 3.7 ms  2.0 V to 3.3 V at 1 V/ms
*   3.7   to 4.1 ms  held at 3.3 V
*   4.1   to 4.3 ms  held at 0 V, so that everything resets
*   4.3   to 4.8 ms  0 V to 2.0 V at 1 V/us, settling and REF_OK timing
*   4.8   to 5.2 ms  held at 1.5 V
*   5.2   to 5.9 ms  1.5 V to 2.2 V at 1 V/ms
*   5.9   to 6.0 ms  2.2 V to 1.5 V at 50 mV/us, the load discharge, and held
* A fast rise of the rail restarts the start-up and the REF_OK timer through
* their coupling capacitors, so 3.3 V is reached at 1 V/ms.
* The probe, an NMOS of MT's shape on VBT, copies the loop current from a
* supply of its own, so that the rail current holds the three cells alone.
* ok_early starts once the step has passed 1.0 V, because below a threshold
* REF_OK can only float near the rail and drives nothing.

* Gear integration, because the trapezoidal rule rang in the probe's branch
* current by up to 15 % after REF_OK rose while VBT stood still.
.options method=gear

VDD   VDC 0 PWL(0 0 2m 2.0 2.4m 2.0 3.7m 3.3 4.1m 3.3 4.11m 0 4.3m 0 4.302m 2.0 4.8m 2.0 4.8005m 1.5 5.2m 1.5 5.9m 2.2 5.914m 1.5 6.0m 1.5)
VPRB  VPR 0 0.6

XREF  VDC 0 VREF VBN VBP KICK VBT reference
XOK   VDC 0 VBT KICK REF_OK EN OKB ref_ok
XTC   EN 0 timer_cap
XPRB  VPR VBT 0 0 sg13_hv_nmos w=4u l=5u ng=1 m=1

.control
tran 0.5u 6.0m

* settled figures
meas tran vref_2v0     find v(vref) at=2.39m
meas tran vref_3v3     find v(vref) at=4.09m
meas tran vref_1v5     find v(vref) at=5.19m
meas tran i_vdd_2v0    find i(vdd) at=2.39m
meas tran i_vdd_3v3    find i(vdd) at=4.09m
meas tran i_probe_2v0  find i(vprb) at=2.39m
let i_rail_2v0 = -i_vdd_2v0 * 1e9
let i_rail_3v3 = -i_vdd_3v3 * 1e9
let i_ref = -i_probe_2v0 * 1e9
let vref_line_1v5_pct = (vref_1v5 / vref_2v0 - 1) * 100

* REF_OK on the slow ramp
meas tran v_ref_ok find v(vdc) when v(ref_ok)=0.5 rise=1

* fast step: settling to 1 % and REF_OK timing
meas tran vref_fast  find v(vref) at=4.799m
let error = abs(v(vref) / vref_fast - 1)
meas tran t_last     when error=0.01 cross=last from=4.3m to=4.799m
meas tran t_ok       when v(ref_ok)=1.0 rise=1 from=4.3m
meas tran i_probe_ok find i(vprb) at=t_ok
meas tran i_probe_fast find i(vprb) at=4.799m
meas tran ok_early   max v(ref_ok) from=4.301m to=4.32m
let t_settle_us = (t_last - 4.3e-3) * 1e6
let t_ref_ok_us = (t_ok - 4.3e-3) * 1e6
let ref_current_at_ok_pct = i_probe_ok / i_probe_fast * 100

* REF_OK while the rail falls at 50 mV/us
let ok_gap = v(vdc) - v(ref_ok)
meas tran ref_ok_fall_drop max ok_gap from=5.9m to=6.0m

echo "vref_2v0 = $&vref_2v0"
echo "vref_3v3 = $&vref_3v3"
echo "vref_1v5 = $&vref_1v5"
echo "vref_line_1v5_pct = $&vref_line_1v5_pct"
echo "i_rail_2v0 = $&i_rail_2v0"
echo "i_rail_3v3 = $&i_rail_3v3"
echo "i_ref = $&i_ref"
echo "v_ref_ok = $&v_ref_ok"
echo "t_settle_us = $&t_settle_us"
echo "t_ref_ok_us = $&t_ref_ok_us"
echo "ref_current_at_ok_pct = $&ref_current_at_ok_pct"
echo "ok_early = $&ok_early"
echo "ref_ok_fall_drop = $&ref_ok_fall_drop"
.endc

.end
