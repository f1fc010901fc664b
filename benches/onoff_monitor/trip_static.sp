* trip_static: static V_on, V_off and hysteresis of the on/off monitor
* ------------------------------------------------------------------------------
* trip_static.sp   rail swept across both trip points at 0.01 V/ms
* ------------------------------------------------------------------------------
* A 1 V/ms triangle finds the trip points roughly. The rail is then brought
* at 1 V/ms to 150 mV below that V_on and swept upward at {sweep} V/s to
* 150 mV above it, taken to 300 mV above that V_on, brought down to 150 mV
* above that V_off and swept downward at {sweep} V/s to 150 mV below it. The
* window spans both sides because on the extracted monitor at 85 C the 1 V/ms
* V_on lies up to 70 mV below the static one. The run prints no figure when
* VCTR is already high at the start of the upward sweep, already low at the
* start of the downward one, or switches only after a slow sweep has ended,
* because a trip point then lies outside the sweep window.
* trtol = 1 keeps the time step up through the VCTR edges. Without it ngspice
* stopped on a too-small time step at the timer's node MG at sf_m20 on the
* extraction with the B mirror at one unit (the B fault), so the fault gave no
* figure instead of a failing one. On the clean extraction at tt, ss_85,
* sf_m20 and ff_m20 it moved no trip point by more than 0.3 mV.

.options trtol=1

.param sweep = 10
.csparam sweep_rate = {sweep}
.param t1 = {vdd*1m}
.param v1 = {vdd}
.param t2 = {vdd*1m+1u}
.param v2 = {vdd}
.param t3 = {vdd*1m+2u}
.param v3 = {vdd}
.param t4 = {vdd*1m+3u}
.param t5 = {2*vdd*1m+3u}
.param v4 = 0
.param t6 = {2*vdd*1m+4u}
.param v5 = 0
VDD   VDC 0 PWL(0 0 {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v3} {t5} {v4} {t6} {v5})
XDUT  VDC 0 VCTR onoff_monitor
CL    VCTR 0 500f

.control
* rough trip points at 1 V/ms
tran 1u 6.61m
let vhalf = v(vdc) * 0.5
meas tran t_on  when v(vctr)=vhalf rise=1
meas tran t_off when v(vctr)=vhalf fall=last
meas tran rail_on  find v(vdc) at=t_on
meas tran rail_off find v(vdc) at=t_off

* sweep corners of the rail
let rate = 1e3
let v1_v = rail_on - 0.15
let v2_v = rail_on + 0.15
let v3_v = rail_on + 0.3
let v4_v = rail_off + 0.15
let v5_v = rail_off - 0.15
let t1_v = v1_v / rate
let t2_v = t1_v + 0.3 / sweep_rate
let t3_v = t2_v + (v3_v - v2_v) / rate
let t4_v = t3_v + 100e-6
let t5_v = t4_v + (v3_v - v4_v) / rate
let t6_v = t5_v + 0.3 / sweep_rate
set v1s = $&v1_v
set v2s = $&v2_v
set v3s = $&v3_v
set v4s = $&v4_v
set v5s = $&v5_v
set t1s = $&t1_v
set t2s = $&t2_v
set t3s = $&t3_v
set t4s = $&t4_v
set t5s = $&t5_v
set t6s = $&t6_v
alterparam v1 = $v1s
alterparam v2 = $v2s
alterparam v3 = $v3s
alterparam v4 = $v4s
alterparam v5 = $v5s
alterparam t1 = $t1s
alterparam t2 = $t2s
alterparam t3 = $t3s
alterparam t4 = $t4s
alterparam t5 = $t5s
alterparam t6 = $t6s
reset
let step_v = 0.0002 / sweep_rate
set step = $&step_v
set stop = $&t6_v
tran $step $stop 0 $step
let vhalf = v(vdc) * 0.5
meas tran vctr_up_start find v(vctr) at=$t1s
meas tran vctr_down_start find v(vctr) at=$t5s
meas tran t_on  when v(vctr)=vhalf rise=1 from=$t1s
meas tran t_off when v(vctr)=vhalf fall=1 from=$t5s
meas tran rail_on  find v(vdc) at=t_on
meas tran rail_off find v(vdc) at=t_off
let hysteresis = rail_on - rail_off
let low_limit = $v1s * 0.25
let high_limit = $v4s * 0.75
if vctr_up_start < low_limit
  if vctr_down_start > high_limit
    if t_on < $t2s
      if t_off < $t6s
        echo "v_on = $&rail_on"
        echo "v_off = $&rail_off"
        echo "hysteresis = $&hysteresis"
      else
        echo "sweep window: VCTR falls after the slow downward sweep"
      end
    else
      echo "sweep window: VCTR rises after the slow upward sweep"
    end
  else
    echo "sweep window: VCTR is already low where the downward sweep starts"
  end
else
  echo "sweep window: VCTR is already high where the upward sweep starts"
end
.endc

.end
