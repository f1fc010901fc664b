* supply: rail current of the on/off monitor at 2.0 V and 3.3 V
* ------------------------------------------------------------------------------
* supply.sp   settled rail current in both output states
* ------------------------------------------------------------------------------
* The rail comes up to 2.0 V from below, so VCTR is low, then goes to 3.3 V,
* where VCTR is high, and back down to 2.0 V, where VCTR stays high wherever
* V_off lies below 2.0 V. Each level is held 1 ms. i_rail_2v0 is the larger of
* the two 2.0 V figures. Each current is averaged over the last 100 us of its
* level, because a single point read the trapezoidal rule's ringing.

VDD   VDC 0 PWL(0 0 2m 2.0 3m 2.0 4.3m 3.3 5.3m 3.3 6.6m 2.0 7.6m 2.0)
XDUT  VDC 0 VCTR onoff_monitor
CL    VCTR 0 500f

.control
tran 1u 7.6m
meas tran i_below avg i(vdd) from=2.89m to=2.99m
meas tran i_top   avg i(vdd) from=5.19m to=5.29m
meas tran i_above avg i(vdd) from=7.49m to=7.59m
meas tran vctr_below find v(vctr) at=2.99m
meas tran vctr_above find v(vctr) at=7.59m
let below = -i_below * 1e9
let above = -i_above * 1e9
let i_rail_2v0 = below
if above > below
  let i_rail_2v0 = above
end
let i_rail_3v3 = -i_top * 1e9
echo "i_rail_2v0 = $&i_rail_2v0"
echo "i_rail_3v3 = $&i_rail_3v3"
echo "i_rail_2v0_low = $&below"
echo "i_rail_2v0_high = $&above"
.endc

.end
