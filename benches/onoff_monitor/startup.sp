* startup: the on/off monitor on a slow rail rise
* ------------------------------------------------------------------------------
* startup.sp   slow start-up V_on against the static V_on
* ------------------------------------------------------------------------------
* The start-up kick through CK scales with the rail slope, so the reference
* gets almost none of it here. v_on_startup is the rail where VCTR first rises
* through half the rail, searched from the 0.1 V point of the rail, below
* which VCTR is not driven. It is not printed when VCTR never rises, or is
* already above half the rail at 0.1 V.
* The 50 us step moves the rail by 0.5 mV.
* The static V_on is swept on the same source as in trip_static.sp, upward
* only. v_on_excess is printed only when both V_on figures are.

.param sweep = 10
.csparam sweep_rate = {sweep}
.csparam rail_full = {vdd}
.param t1 = 260m
.param v1 = 2.6
.param t2 = 261m
.param v2 = 2.6
VDD   VDC 0 PWL(0 0 {t1} {v1} {t2} {v2})
XDUT  VDC 0 VCTR onoff_monitor
CL    VCTR 0 500f

.control
* ------------------------------------------------------------------------------
* Start-up at 0.01 V/ms
* ------------------------------------------------------------------------------
tran 50u 261m 0 50u
let vhalf = v(vdc) * 0.5
let gap = v(vctr) - vhalf
meas tran t_low when v(vdc)=0.1 rise=1
meas tran gap_low find gap at=t_low
meas tran gap_peak max gap from=t_low
meas tran vctr_top find v(vctr) at=260m
meas tran rail_top find v(vdc) at=260m
let vctr_high_margin = vctr_top - 0.5 * rail_top
set vctr_at_top = $&vctr_top
set high_margin = $&vctr_high_margin

set startup_found = 0
if gap_low < 0
  if gap_peak > 0
    meas tran t_on when v(vctr)=vhalf rise=1 from=t_low
    meas tran rail_on find v(vdc) at=t_on
    set startup_found = 1
    set v_on_startup = $&rail_on
  else
    echo "start-up: VCTR never rises through half the rail"
  end
else
  echo "start-up: VCTR is above half the rail at a 0.1 V rail"
end

* ------------------------------------------------------------------------------
* Static V_on
* ------------------------------------------------------------------------------
* rough trip point at 1 V/ms
set top = $&rail_full
let ramp_end_v = rail_full * 1e-3
let hold_end_v = ramp_end_v + 1e-6
set ramp_end = $&ramp_end_v
set hold_end = $&hold_end_v
alterparam t1 = $ramp_end
alterparam v1 = $top
alterparam t2 = $hold_end
alterparam v2 = $top
reset
tran 1u $hold_end
let vhalf = v(vdc) * 0.5
let gap = v(vctr) - vhalf
meas tran t_rough_low when v(vdc)=0.1 rise=1
meas tran rough_peak max gap from=t_rough_low

* slow upward sweep
set static_found = 0
if rough_peak > 0
  meas tran t_rough when v(vctr)=vhalf rise=1 from=t_rough_low
  meas tran rail_rough find v(vdc) at=t_rough
  let v1_v = rail_rough - 0.15
  let v2_v = rail_rough + 0.15
  let t1_v = v1_v / 1e3
  let t2_v = t1_v + 0.3 / sweep_rate
  set v1s = $&v1_v
  set v2s = $&v2_v
  set t1s = $&t1_v
  set t2s = $&t2_v
  alterparam v1 = $v1s
  alterparam v2 = $v2s
  alterparam t1 = $t1s
  alterparam t2 = $t2s
  reset
  let step_v = 0.0002 / sweep_rate
  set step = $&step_v
  tran $step $t2s 0 $step
  let vhalf = v(vdc) * 0.5
  let gap = v(vctr) - vhalf
  meas tran vctr_up_start find v(vctr) at=$t1s
  meas tran static_peak max gap from=$t1s
  let low_limit = $v1s * 0.25
  if vctr_up_start < low_limit
    if static_peak > 0
      meas tran t_static when v(vctr)=vhalf rise=1 from=$t1s
      meas tran rail_static find v(vdc) at=t_static
      set static_found = 1
      set v_on_static = $&rail_static
    else
      echo "sweep window: VCTR does not rise within the slow sweep"
    end
  else
    echo "sweep window: VCTR is already high where the upward sweep starts"
  end
else
  echo "sweep window: VCTR does not rise on the 1 V/ms ramp"
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
if $startup_found
  echo "v_on_startup = $v_on_startup"
end
echo "vctr_at_top = $vctr_at_top"
echo "vctr_high_margin = $high_margin"
if $static_found
  echo "v_on_static = $v_on_static"
  if $startup_found
    let v_on_excess = $v_on_startup - $v_on_static
    echo "v_on_excess = $&v_on_excess"
  end
end
.endc

.end
