* storage: the on/off monitor on a 200 pF storage rail
* ------------------------------------------------------------------------------
* storage.sp   charge per VCTR edge and autonomy on 200 pF
* ------------------------------------------------------------------------------
* BCHG is the 2 uA charger and BLOAD the tag's 10 uA load, each switched by
* VCTR against half the rail, so the rail runs up to V_on on the charger and
* down to V_off on the load. BLOAD fades out below about 0.1 V so that the
* operating point at a 0 V rail is defined. BCLAMP stands in for the tag's
* shunt limiter and holds the rail about 0.1 V below vdd, because the charger
* would otherwise take the rail past the device rating while VCTR is held low.
* Every figure is taken from the second cycle. The first VCTR rise waits for
* the ready detector's timer, with the rail near the clamp, and shows the
* start-up rather than the monitor. VEN latches the charger off at the second
* rise, so the rail is flat after the second fall as the load turns off.
* Each charge window runs from 5 us before its edge to 10 us after it, cut at
* the midpoint between the two edges. The settled current is the mean over the
* 1 us before the window, and it must agree within 20 nA with the mean over the
* microsecond before that, or the charge of that edge is not printed.
* For the static hysteresis of autonomy_ratio the charger is turned off and
* GDRIVE (0.1 S) makes the rail follow VSWEEP, swept as in trip_static.sp.
* Gear integration and the tight abstol, vntol and chgtol are a workaround.
* Without them ngspice stopped on a too-small time step at the VCTR edges of
* the monitor on the capacitor rail, at some corners and not at others, and
* trtol = 1 was added when the static sweep still stopped so at ff_m20.

* ------------------------------------------------------------------------------
* Storage rail
* ------------------------------------------------------------------------------
.param storage     = 200p
.param load        = 10u
.param charge      = 2u
.param drive       = 0
.csparam storage_cap  = {storage}
.csparam load_current = {load}
VSTART  START 0 PWL(0 0 10n 1)
VEN     ENABLE 0 1
BGAP    GAP 0 V = v(vctr) - 0.5 * v(vdc)
BCHG    0 VDC I = {charge} * v(start) * v(enable) * 0.5 * (1 - tanh(v(gap) / 20m))
GDRIVE  0 VDC SWEEP VDC {drive}
CS      VDC 0 {storage}
VPIN    VDC PIN 0
XDUT    PIN 0 VCTR onoff_monitor
CL      VCTR 0 500f
BLOAD   VDC 0 I = {load} * 0.5 * (1 + tanh(v(gap) / 20m)) * tanh(v(vdc) / 50m)
BCLAMP  VDC 0 I = 20u * 0.5 * (1 + tanh((v(vdc) - vdd + 0.1) / 20m))

* ------------------------------------------------------------------------------
* Sweep source
* ------------------------------------------------------------------------------
.param sweep = 10
.csparam sweep_rate = {sweep}
.csparam rail_top = {vdd}
.param t1 = {vdd*1m}
.param v1 = 0
.param t2 = {vdd*1m+1u}
.param v2 = 0
.param t3 = {vdd*1m+2u}
.param v3 = 0
.param t4 = {vdd*1m+3u}
.param t5 = {2*vdd*1m+3u}
.param v4 = 0
.param t6 = {2*vdd*1m+4u}
.param v5 = 0
VSWEEP  SWEEP 0 PWL(0 0 {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v3} {t5} {v4} {t6} {v5})

.options method=gear abstol=1e-15 vntol=1e-9 chgtol=1e-18 trtol=1

.control
* ------------------------------------------------------------------------------
* Start-up cycle and one normal cycle
* ------------------------------------------------------------------------------
* The run pauses at each VCTR edge, where GAP passes 0.3 V either way, and
* ends 20 us after the second fall. A run that reaches 3 ms first is short of
* edges and prints no cycle figure.
stop when v(gap) > 0.3
tran 0.1u 3m
let paused = time[length(time) - 1]
let pauses = 0
while paused < 2.999e-3
  let pauses = pauses + 1
  delete all
  if pauses eq 1
    stop when v(gap) < -0.3
  end
  if pauses eq 2
    let restart = paused
    stop when v(gap) > 0.3
  end
  if pauses eq 3
    let second_rise = paused
    alter ven dc = 0
    stop when v(gap) < -0.3
  end
  if pauses eq 4
    let tail_v = paused + 20e-6
    set tail = $&tail_v
    stop when time > $tail
  end
  if pauses > 4
    break
  end
  resume
  let paused = time[length(time) - 1]
end
delete all
set pauses = $&pauses

if $pauses > 4
  set restart_at = $&restart
  set second_rise_at = $&second_rise
  meas tran t_rise when v(gap)=0 rise=1 from=$restart_at
  meas tran t_fall when v(gap)=0 fall=1 from=$second_rise_at
  meas tran rail_on  find v(vdc) at=t_rise
  meas tran rail_off find v(vdc) at=t_fall
  let autonomy_us = (t_fall - t_rise) * 1e6

* charge windows
  let middle = (t_rise + t_fall) / 2
  let on_start = t_rise - 5e-6
  let on_end = t_rise + 10e-6
  if on_end > middle
    let on_end = middle
  end
  let off_start = t_fall - 5e-6
  if off_start < middle
    let off_start = middle
  end
  let off_end = t_fall + 10e-6
  let on_base_v = on_start - 1e-6
  let on_early_v = on_start - 2e-6
  let off_base_v = off_start - 1e-6
  let off_early_v = off_start - 2e-6
  set on_from = $&on_start
  set on_to = $&on_end
  set on_base = $&on_base_v
  set on_early = $&on_early_v
  set off_from = $&off_start
  set off_to = $&off_end
  set off_base = $&off_base_v
  set off_early = $&off_early_v

* supply charge through each edge
  meas tran q_on  integ i(vpin) from=$on_from to=$on_to
  meas tran q_off integ i(vpin) from=$off_from to=$off_to
  meas tran i_on_settled   avg i(vpin) from=$on_base to=$on_from
  meas tran i_on_early     avg i(vpin) from=$on_early to=$on_base
  meas tran i_off_settled  avg i(vpin) from=$off_base to=$off_from
  meas tran i_off_early    avg i(vpin) from=$off_early to=$off_base
  let charge_on_pc = (q_on - i_on_settled * (on_end - on_start)) * 1e12
  let charge_off_pc = (q_off - i_off_settled * (off_end - off_start)) * 1e12
  let q_on_pc = q_on * 1e12
  let q_off_pc = q_off * 1e12
  let on_drift = abs(i_on_settled - i_on_early)
  let off_drift = abs(i_off_settled - i_off_early)
  set autonomy = $&autonomy_us
  set v_on_storage = $&rail_on
  set v_off_storage = $&rail_off
  set charge_on = $&charge_on_pc
  set window_on = $&q_on_pc
  set window_off = $&q_off_pc
  set charge_off = $&charge_off_pc
  set rise_drift = $&on_drift
  set fall_drift = $&off_drift
end

* ------------------------------------------------------------------------------
* Static hysteresis on a swept rail
* ------------------------------------------------------------------------------
* rough trip points at 1 V/ms
set top = $&rail_top
alterparam charge = 0
alterparam drive = 0.1
alterparam v1 = $top
alterparam v2 = $top
alterparam v3 = $top
reset
tran 1u 6.61m
let vhalf = v(vdc) * 0.5
meas tran t_on  when v(vctr)=vhalf rise=1
meas tran t_off when v(vctr)=vhalf fall=last
meas tran rail_on  find v(vdc) at=t_on
meas tran rail_off find v(vdc) at=t_off

* sweep corners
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
if $pauses > 4
  let autonomy_ratio = $autonomy * 1e-6 / (storage_cap * hysteresis / load_current)
end
let low_limit = $v1s * 0.25
let high_limit = $v4s * 0.75

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if $pauses > 4
  if $rise_drift < 20e-9
    echo "charge_on_pc = $charge_on"
  else
    echo "settling: supply current drifts by $rise_drift A before the rising edge, $window_on pC in its window"
  end
  if $fall_drift < 20e-9
    echo "charge_off_pc = $charge_off"
  else
    echo "settling: supply current drifts by $fall_drift A before the falling edge, $window_off pC in its window"
  end
  echo "autonomy_us = $autonomy"
  echo "v_on_storage = $v_on_storage"
  echo "v_off_storage = $v_off_storage"
else
  echo "cycle: the run reached 3 ms after $pauses VCTR edges, short of the second cycle"
end
if vctr_up_start < low_limit
  if vctr_down_start > high_limit
    if t_on < $t2s
      if t_off < $t6s
        echo "v_on_static = $&rail_on"
        echo "v_off_static = $&rail_off"
        echo "hysteresis_static = $&hysteresis"
        if $pauses > 4
          echo "autonomy_ratio = $&autonomy_ratio"
        end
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
