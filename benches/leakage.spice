current into the WE node other than the cell's
.include benches/bench_cell.spice
.param rs=10k setpoint=0 range=0

* SUPPLY AND REFERENCES
vdd VDD 0 {vdd}
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55
xset VSET bench_reference level={0.55+setpoint}

* CONTROL PINS
rhold HOLD 0 1k
rsleep SLEEP 0 1k
vrange RANGE_LEVEL 0 {range*vdd}
rrange RANGE_LEVEL RANGE 1k

* CIRCUIT
* The top level is opened so that the TIA's INN and the switch block's WE pin each take their
* current from the WE node through a 0 V ammeter. S1 has the set point across it.
xsupply VDD SLEEP VDDA supply_switch
xswitch VDD 0 HOLD SLEEP VSET VWE RE SWITCH_WE CE DRIVE SENSE PLUS cell_switch
vleak_switch WE SWITCH_WE 0
xbias VDDA 0 IREF BIAS_CONTROL BIAS_TIA bias
xcontrol VDDA 0 PLUS SENSE DRIVE BIAS_CONTROL RANGE ctrl_ota
xtia VDDA 0 VWE WE_GATE WE OUT BIAS_TIA RANGE tia_core
vleak_gate WE WE_GATE 0
xcell CE RE CELL_WE bench_cell
vprobe CELL_WE WE 0
cload OUT 0 5p

.control
op
let gate_pa = i(vleak_gate)*1e12
let switch_pa = i(vleak_switch)*1e12
let we_pa = gate_pa + switch_pa
echo "gate_pa = $&gate_pa"
echo "switch_pa = $&switch_pa"
echo "we_pa = $&we_pa"
.endc
.end
