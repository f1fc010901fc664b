* trip: V_on, V_off and hysteresis of the on/off monitor
* ------------------------------------------------------------------------------
* trip.sp   rail 0 V to vdd and back at 1 V/ms
* ------------------------------------------------------------------------------
* V_on and V_off are the rail where VCTR crosses half the rail, rising and
* falling. The load is 500 fF, the heaviest that the specification names. A
* monitor whose VCTR is high at a 1.5 V rail on the way up is wired the wrong
* way round, and the run then prints no figure. vctr_high_margin, the least
* of VCTR less half the rail from 10 us after V_on up to vdd and back to
* 10 us before V_off, is the project's own figure that VCTR stays high.
* trtol = 1 keeps the time step up through the VCTR edge. Without it ngspice
* stopped on a too-small time step at the reference's string (node D6) in
* Monte Carlo sample 5 at tt on the extraction, and at tt, tt_sample_1,
* ss_85 and ff_m20 it moved no trip point by more than 0.3 mV.

.options trtol=1

VDD   VDC 0 PWL(0 0 {vdd*1m} {vdd} {2*vdd*1m} 0)
XDUT  VDC 0 VCTR onoff_monitor
CL    VCTR 0 500f

.control
tran 1u 6.8m
let vhalf = v(vdc) * 0.5
meas tran t_on  when v(vctr)=vhalf rise=1
meas tran t_off when v(vctr)=vhalf fall=last
meas tran rail_on  find v(vdc) at=t_on
meas tran rail_off find v(vdc) at=t_off
meas tran vctr_1v5 find v(vctr) when v(vdc)=1.5 rise=1
let hysteresis = rail_on - rail_off
let gap = v(vctr) - vhalf
let from_v = t_on + 10e-6
let to_v = t_off - 10e-6
set from_time = $&from_v
set to_time = $&to_v
meas tran high_margin min gap from=$from_time to=$to_time
if vctr_1v5 < 0.75
  echo "v_on = $&rail_on"
  echo "v_off = $&rail_off"
  echo "hysteresis = $&hysteresis"
  echo "vctr_high_margin = $&high_margin"
else
  echo "polarity check: VCTR is high at a 1.5 V rail below V_on"
end
.endc

.end
