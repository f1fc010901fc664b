* generator_probe: rail at which the generator passes VREF
* ------------------------------------------------------------------------------
* generator_probe.sp   trip rail of the second divider attempt
* ------------------------------------------------------------------------------
* The reference of the monitor netlist biases the generator through VBP. The
* rail ramps at 1 V/ms up to 3.3 V and back, and the deck prints where VCRESC
* passes VREF each way, with VCRESC less VREF at a 3.3 V rail. The corner's
* sections and both netlists are added above, as by
* atalaia::ngspice::corner_deck.

VRAIL VDC 0 PWL(0 0 3.3m 3.3 6.6m 0)
XREF  VDC 0 VREF VBN VBP KICK VBT reference
XGEN  VDC 0 VCRESC VBP generator

.control
tran 1u 6.6m
let gap = v(vcresc) - v(vref)
meas tran t_up   when gap=0 rise=1
meas tran t_down when gap=0 fall=last
meas tran v_cross_up   find v(vdc) at=t_up
meas tran v_cross_down find v(vdc) at=t_down
meas tran gap_top find gap when v(vdc)=3.29 rise=1
echo "v_cross_up = $&v_cross_up"
echo "v_cross_down = $&v_cross_down"
echo "gap_top = $&gap_top"
.endc
.end
