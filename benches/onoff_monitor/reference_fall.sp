* reference_fall: VREF while the rail falls through V_off
* ------------------------------------------------------------------------------
* reference_fall.sp   VREF at V_off on a 50 mV/us fall and settled
* ------------------------------------------------------------------------------
* V_off is taken from the 1 V/ms triangle of the trip bench. The falling rail
* is the load discharge of turnoff.sp, and the settled VREF is read after the
* rail has been held 2 ms at that V_off. The held rail comes up from below, so
* VCTR is low there.

.param t1 = {vdd*1m}
.param v1 = {vdd}
.param t2 = {vdd*1m+1u}
.param t3 = {2*vdd*1m+1u}
.param v3 = 0
.csparam rail_top = {vdd}
VDD   VDC 0 PWL(0 0 {t1} {v1} {t2} {v1} {t3} {v3})
XDUT  VDC 0 VCTR onoff_monitor
CL    VCTR 0 500f

.control
* V_off at 1 V/ms
tran 1u 6.61m
let vhalf = v(vdc) * 0.5
meas tran t_down when v(vctr)=vhalf fall=last
meas tran rail_off find v(vdc) at=t_down
set voff = $&rail_off

* vdd at 1 V/us, held 1 ms, 50 mV/us fall
let top_v = rail_top
let t1_v = top_v * 1e-6
let t2_v = t1_v + 1e-3
let t3_v = t2_v + top_v / 50e3
let stop_v = t2_v + 70e-6
set t1s = $&t1_v
set t2s = $&t2_v
set t3s = $&t3_v
set stop = $&stop_v
alterparam t1 = $t1s
alterparam t2 = $t2s
alterparam t3 = $t3s
reset
tran 0.2u $stop
meas tran t_rail when v(vdc)=$voff fall=1 from=$t2s
meas tran vref_at_rail find v(xdut.vref) at=t_rail
set vref_fall = $&vref_at_rail

* held at V_off
let t1_v = $voff * 1e-3
let t2_v = t1_v + 2e-3
let t3_v = t2_v + 1e-6
let stop_v = t2_v + 10e-6
set t1s = $&t1_v
set t2s = $&t2_v
set t3s = $&t3_v
set stop = $&stop_v
alterparam t1 = $t1s
alterparam v1 = $voff
alterparam t2 = $t2s
alterparam t3 = $t3s
alterparam v3 = $voff
reset
tran 1u $stop
meas tran vref_held find v(xdut.vref) at=$t2s
let vref_fall_error_pct = 100 * abs($vref_fall - vref_held) / vref_held

echo "vref_fall = $vref_fall"
echo "vref_settled = $&vref_held"
echo "vref_fall_error_pct = $&vref_fall_error_pct"
echo "v_off_ramp = $voff"
.endc

.end
