* turnoff: delay of VCTR after the rail falls through V_off
* ------------------------------------------------------------------------------
* turnoff.sp   rail falling at 50 mV/us, the load discharge
* ------------------------------------------------------------------------------
* The first run finds V_off on the 1 V/ms ramp of the trip bench. The second
* brings the rail to vdd at 1 V/us, holds it 1 ms so that REF_OK has risen and
* VCTR is high, and lets it fall at 50 mV/us.
* t_off runs from the rail crossing V_off to VCTR falling below half the rail;
* a VCTR that falls before the rail reaches V_off gives a negative t_off.
* v_off_ramp is that V_off, for the rate fit of the tool.

.param rise_time  = 3.3m
.param fall_start = 3.4m
.param fall_time  = 3.4m
VDD   VDC 0 PWL(0 0 {rise_time} {vdd} {fall_start} {vdd} {fall_start + fall_time} 0)
XDUT  VDC 0 VCTR onoff_monitor
CL    VCTR 0 {cload}

.control
* V_off at 1 V/ms
tran 1u 6.9m
let vhalf = v(vdc) * 0.5
meas tran t_on when v(vctr)=vhalf rise=1
meas tran t_down when v(vctr)=vhalf fall=last
meas tran rail_off find v(vdc) at=t_down
set voff = $&rail_off

* fall at 50 mV/us from vdd
alterparam rise_time = 3.3u
alterparam fall_start = 1.0m
alterparam fall_time = 68u
reset
tran 0.2u 1.07m
let vhalf = v(vdc) * 0.5
meas tran t_rail when v(vdc)=$voff fall=1 from=1.0m
meas tran t_vctr when v(vctr)=vhalf fall=1 from=1.0m
let t_off = (t_vctr - t_rail) * 1e6
echo "t_off = $&t_off"
echo "v_off_ramp = $voff"
.endc

.end
