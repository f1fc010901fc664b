* glitch: peak of VCTR while the rail stays below V_on
* ------------------------------------------------------------------------------
* glitch.sp   fast and slow rail ramps that stop 50 mV below V_on
* ------------------------------------------------------------------------------
* The first run finds V_on on a 1 V/ms ramp. The fast run then ramps from 0 V
* at 1 V/us to V_on - 50 mV and holds 100 us, and the slow run ramps at 1 V/ms
* to the same level. Each peak is taken over its whole run. A last run holds
* the fast ramp for 1 ms, past the rise of REF_OK, and then raises the rail
* 300 mV above V_on: vctr_peak_fast_long and vctr_after_rise are the project's
* own figures for the comparator's release and the reference's start.
* trtol = 1 is a workaround. Without it the first run stopped on a too-small
* time step on VBN at sf_m20 with 500 fF, once VBT had been split from VBN.

.param rise = 3.4m
.param top  = 3.4
.param hold = 3.5m
.param over = 3.5m
.param peak = 3.4
VDD   VDC 0 PWL(0 0 {rise} {top} {hold} {top} {over} {peak})
XDUT  VDC 0 VCTR onoff_monitor
CL    VCTR 0 {cload}
.options trtol=1

.control
* V_on; plain variables carry figures across runs, vectors stay in their plot
tran 1u 3.5m
let vhalf = v(vdc) * 0.5
meas tran t_on when v(vctr)=vhalf rise=1
meas tran rail_on find v(vdc) at=t_on
let target_v = rail_on - 0.05
set target = $&target_v

* fast: 1 V/us, held 100 us
let rise_v = $target * 1e-6
let hold_v = rise_v + 100e-6
set rise_time = $&rise_v
set hold_time = $&hold_v
alterparam top = $target
alterparam peak = $target
alterparam rise = $rise_time
alterparam hold = $hold_time
alterparam over = $hold_time
reset
tran 0.1u $hold_time
meas tran peak_fast max v(vctr)
set vctr_peak_fast = $&peak_fast

* slow: 1 V/ms
let rise_v = $target * 1e-3
let hold_v = rise_v + 1e-6
set rise_time = $&rise_v
set hold_time = $&hold_v
alterparam rise = $rise_time
alterparam hold = $hold_time
alterparam over = $hold_time
reset
tran 1u $hold_time
meas tran peak_slow max v(vctr)
set vctr_peak_slow = $&peak_slow

* fast again, held 1 ms, then 350 mV higher at 1 V/ms
let rise_v = $target * 1e-6
let above_v = $target + 0.35
set rise_time = $&rise_v
set above = $&above_v
alterparam rise = $rise_time
alterparam hold = 1.0e-3
alterparam over = 1.35e-3
alterparam peak = $above
reset
tran 0.5u 1.35e-3
meas tran peak_long max v(vctr) from=0 to=1.0e-3
meas tran after_rise find v(vctr) at=1.35e-3

echo "vctr_peak_fast = $vctr_peak_fast"
echo "vctr_peak_slow = $vctr_peak_slow"
echo "vctr_peak_fast_long = $&peak_long"
echo "vctr_after_rise = $&after_rise"
.endc

.end
