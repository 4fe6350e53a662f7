drop across the supply header alone
.include cells/supply_switch.spice

* SUPPLY
* SLEEP low, the header on. One header carries range 1's supply current, the other range 2's.
vdd VDD 0 {vdd}
vsleep SLEEP 0 0
xrange1 VDD SLEEP VDDA1 supply_switch
xrange2 VDD SLEEP VDDA2 supply_switch
iload1 VDDA1 0 3.3u
iload2 VDDA2 0 9.5u

.control
op
let range1_mv = (v(VDD) - v(VDDA1))*1e3
let range2_mv = (v(VDD) - v(VDDA2))*1e3
let header_ohm = (v(VDD) - v(VDDA2))/9.5u
echo "range1_mv = $&range1_mv"
echo "range2_mv = $&range2_mv"
echo "header_ohm = $&header_ohm"
.endc
.end
