resistance of S2 in cell_switch alone
.include cells/cell_switch.spice

* SUPPLY AND CONTROL PINS
* HOLD and SLEEP low: the run phase, S2 closed.
vdd VDD 0 {vdd}
vhold HOLD 0 0
vsleep SLEEP 0 0

* S2
* 1 uA flows from DRIVE through S2 into CE, whose level is swept over the cell nodes' range.
xdut VDD 0 HOLD SLEEP VSET VWE RE WE CE DRIVE SENSE PLUS cell_switch
idrive 0 DRIVE 1u
vce CE 0 0.55
vset VSET 0 0.55
vwe VWE 0 0.55
vre RE 0 0.55
vwe_pin WE 0 0.55

.control
dc vce 0.35 0.75 0.01
let s2 = (v(DRIVE) - v(CE))/1u
let s2_ohm = vecmax(s2)
let s2_least_ohm = vecmin(s2)
echo "s2_ohm = $&s2_ohm"
echo "s2_least_ohm = $&s2_least_ohm"
.endc
.end
