* hold: VCTR held from V_on up to vdd and back down to V_off
* ------------------------------------------------------------------------------
* hold.sp   VCTR while a 200 pF rail stays at vdd
* ------------------------------------------------------------------------------
* The rail is the 200 pF storage capacitor CS, fed through RFEED from a source
* that rises at 1 V/ms to vdd, holds 200 ms and falls at 1 V/ms. RFEED is
* 10 kOhm, so the rail stays within 2 mV of the source at 1 V/ms and at the
* monitor's settled current, while the capacitor alone supplies the edges of
* VCTR. The run ends at a 1.0 V rail, below any V_off that the specification
* allows.
* The hold is long because the divider's tap moves from its capacitive to its
* diode ratio while the rail stays at vdd, which takes about 150 ms at ss_m20.
* V_on and V_off are the rail where VCTR crosses half the rail, read at the
* crossing itself. A measured time keeps seven digits, 10 ns at 200 ms, and the
* rail dips by a few millivolts within each VCTR edge. The held
* window runs from 10 us after V_on until the falling rail is 20 mV above
* V_off, and vctr_held_min is the least of VCTR over the rail in it.
* vctr_falls counts the falls of VCTR through half the rail after V_on, up to
* the end of the run.
* A first run on the stiff 1 V/ms triangle of trip.sp gives v_off_trip, and
* v_off_shift is how far the hold moves V_off from it.
* Gear integration with the tight abstol, vntol and chgtol of storage.sp, RS
* (1 Ohm in series with CS) and steps of at most 1 us are workarounds. With
* the trapezoidal rule ngspice stopped on a too-small time step at VDC on a
* VCTR edge. With Gear and 5 us steps it still stopped so on the held run at
* ss_m20 and sf_m20 on the monitor of 0.39 um tracks, and RS at 10 Ohm or
* none, or vntol at 1 uV, each stopped at one to three -20 C corners.

.param storage = 1f
.param feed    = 1
.param top     = {vdd}
.param rise    = {vdd*1m}
.param hold    = {vdd*1m+1u}
.param fall    = {2*vdd*1m+1u}
.csparam rail_top = {vdd}
VFEED  FEED 0 PWL(0 0 {rise} {top} {hold} {top} {fall} 0)
RFEED  FEED VDC {feed}
CS     VDC CAP {storage}
RS     CAP 0 1
XDUT   VDC 0 VCTR onoff_monitor
CL     VCTR 0 500f

.options method=gear abstol=1e-15 vntol=1e-9 chgtol=1e-18 trtol=1

.control
* ------------------------------------------------------------------------------
* V_off on the stiff triangle
* ------------------------------------------------------------------------------
tran 1u 6.61m
let vhalf = v(vdc) * 0.5
meas tran t_off when v(vctr)=vhalf fall=last
meas tran rail_off find v(vdc) at=t_off
set v_off_trip = $&rail_off

* ------------------------------------------------------------------------------
* Storage rail held at vdd
* ------------------------------------------------------------------------------
let rise_v = rail_top * 1e-3
let hold_v = rise_v + 200e-3
let fall_v = hold_v + rail_top * 1e-3
let stop_v = hold_v + (rail_top - 1.0) * 1e-3
set hold_end = $&hold_v
set fall_end = $&fall_v
set stop = $&stop_v
alterparam storage = 200p
alterparam feed = 10k
alterparam hold = $hold_end
alterparam fall = $fall_end
reset
tran 1u $stop 0 1u
let vhalf = v(vdc) * 0.5
meas tran t_on  when v(vctr)=vhalf rise=1
meas tran rail_on  find v(vdc) when v(vctr)=vhalf rise=1
meas tran rail_off find v(vdc) when v(vctr)=vhalf fall=last
meas tran rail_held find v(vdc) at=$hold_end
meas tran vctr_1v5 find v(vctr) when v(vdc)=1.5 rise=1

* held window, the rail floored at 0.1 V for the ratio
let window_v = rail_off + 0.02
set window_rail = $&window_v
meas tran t_window when v(vdc)=$window_rail fall=1 from=$hold_end
let from_v = t_on + 10e-6
set from_time = $&from_v
let rail = v(vdc) + (0.1 - v(vdc)) * (v(vdc) lt 0.1)
let ratio = v(vctr) / rail
meas tran held_min min ratio from=$from_time to=t_window

* falls of VCTR after V_on
let high = v(vctr) gt vhalf
let after = time gt t_on
let samples = length(high)
let before_step = high[0,samples-2]
let after_step = high[1,samples-1]
let drops = (before_step - after_step) gt 0.5
let counted = drops * after[1,samples-1]
let falls = floor(mean(counted) * length(counted) + 0.5)

let hysteresis = rail_on - rail_off
let v_off_shift = rail_off - $v_off_trip

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if vctr_1v5 < 0.75
  echo "vctr_held_min = $&held_min"
  echo "vctr_falls = $&falls"
  echo "v_on_hold = $&rail_on"
  echo "v_off_hold = $&rail_off"
  echo "hysteresis_hold = $&hysteresis"
  echo "v_off_trip = $v_off_trip"
  echo "v_off_shift = $&v_off_shift"
  echo "rail_held = $&rail_held"
else
  echo "polarity check: VCTR is high at a 1.5 V rail below V_on"
end
.endc

.end
