* trip_wells: V_on, V_off and hysteresis with the divider's well junctions
* ------------------------------------------------------------------------------
* trip_wells.sp   trip bench with divider well junctions added
* ------------------------------------------------------------------------------
* PSP has no well-to-substrate junction and Magic's deck leaves n-well
* capacitance undefined, so the junction of every divider element is added
* here. A top-level instance reaches a net inside XDUT by its flattened name
* (xdut.xdiv.e1), which leaves the committed netlist as it is.
*
* The kit has no plain NWell to substrate diode. ddnwpsub, the outer junction
* of its isolbox, stands in for it with the area and perimeter of one
* element's well, and its fixed corner term (14.4 um of sidewall) is kept.
*
* One element (w=2u l=1u ng=1) is drawn by tool/layout/tile.tcl in a well of
* 2.92 um by 4.54 um, with its NWell tie as a strip above the device and the
* kit's least NWell border about both (NW.c1, NW.e1).

VDD   VDC 0 PWL(0 0 {vdd*1m} {vdd} {2*vdd*1m} 0)
XDUT  VDC 0 VCTR onoff_monitor
CL    VCTR 0 500f

* ------------------------------------------------------------------------------
* Well junctions
* ------------------------------------------------------------------------------
* The deck assumes a stack of 7 elements tapped 3 up, whose wells sit on E1,
* E2, VCRESC, E4, E5 and E6. XE7's well is on the rail and is left out. A
* name that the netlist lacks would leave a well on a floating node of its
* own, so the run prints no figure unless the node under each XWk holds k/7
* of the rail at DC, within 0.01.

.param well_length = 4.54u
.param well_width  = 2.92u

.subckt well_junction nwell
VSENSE  nwell     node      0
RLINK   node      junction  1
XJ      junction  0         ddnwpsub  l={well_length}  w={well_width}
.ends well_junction

XW1   xdut.xdiv.e1  well_junction
XW2   xdut.xdiv.e2  well_junction
XW3   xdut.vcresc   well_junction
XW4   xdut.xdiv.e4  well_junction
XW5   xdut.xdiv.e5  well_junction
XW6   xdut.xdiv.e6  well_junction

* ngspice puts gmin across every diode junction, 4 pS for each well, which
* at ss_m20 is a large part of the stack current (E1 sat at 0.04 of the rail
* at DC). The transient therefore runs at a gmin of 1e-15, where trip.sp gives
* the same figures as at the default. The DC point at the full rail does not
* converge at 1e-15, so the stack check runs at 1e-12 with the wells
* unlinked, and at 85 C, because with the reference of pair ratio 16 the
* point did not converge at ss_m20 at any gmin from 1e-12 to 5e-11. The check
* is one of placement, which the temperature does not change.
.options gmin=1e-15
.csparam rail = {vdd}

.control
* stack shape at DC
set corner_temp = $temp
option temp=85
option gmin=1e-12
foreach position 1 2 3 4 5 6
  alter r.xw{$position}.rlink = 1e15
end
dc vdd $&rail $&rail 1
let placed = 0
foreach position 1 2 3 4 5 6
  unlet share
  let share = v(xw{$position}.node) / v(vdc)
  if abs(share - $position / 7) < 0.01
    let placed = placed + 1
  else
    echo "stack check: XW$position is not on element node $position of 7"
  end
end
set placed_nodes = $&placed
foreach position 1 2 3 4 5 6
  alter r.xw{$position}.rlink = 1
end
option temp=$corner_temp
option gmin=1e-15

* trip points
tran 1u 6.8m
let vhalf = v(vdc) * 0.5
meas tran t_on  when v(vctr)=vhalf rise=1
meas tran t_off when v(vctr)=vhalf fall=last
meas tran rail_on  find v(vdc) at=t_on
meas tran rail_off find v(vdc) at=t_off
meas tran vctr_1v5 find v(vctr) when v(vdc)=1.5 rise=1
let hysteresis = rail_on - rail_off

* VCTR held high
let gap = v(vctr) - vhalf
let from_v = t_on + 10e-6
let to_v = t_off - 10e-6
set from_time = $&from_v
set to_time = $&to_v
meas tran high_margin min gap from=$from_time to=$to_time

if $placed_nodes < 6
  echo "stack check: the wells are not on the divider's nodes"
else
  if vctr_1v5 < 0.75
    echo "v_on = $&rail_on"
    echo "v_off = $&rail_off"
    echo "hysteresis = $&hysteresis"
    echo "vctr_high_margin = $&high_margin"
  else
    echo "polarity check: VCTR is high at a 1.5 V rail below V_on"
  end
end
.endc

.end
