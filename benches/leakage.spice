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
* The top level is opened so that the TIA's INN, its SUM and the switch block's WE pin each take
* their current from the WE node through a 0 V ammeter. S1 has the set point across it.
xsupply VDD SLEEP VDDA supply_switch
xswitch VDD 0 HOLD SLEEP VSET VWE RE SWITCH_WE CE DRIVE SENSE PLUS cell_switch
vleak_switch WE SWITCH_WE 0
xbias VDDA 0 IREF BIAS_CONTROL BIAS_TIA bias
xcontrol VDDA 0 PLUS SENSE DRIVE BIAS_CONTROL RANGE ctrl_ota
xtia VDDA 0 VWE WE_GATE WE_SUM OUT BIAS_TIA RANGE tia_core
vleak_gate WE WE_GATE 0
vleak_sum WE WE_SUM 0
xcell CE RE CELL_WE bench_cell
vprobe CELL_WE WE 0
cload OUT 0 5p

* RF COPY
* SUM carries Rf's current besides the feedback network's leakage. A copy of Rf, the same rhigh
* device as in tia_feedback, sits between the absolute voltages of OUT and SUM, so that its current
* is Rf's own, and the rest of SUM's current is what S7 and the junctions draw.
ecopy_out COPY_OUT 0 OUT 0 1
ecopy_sum COPY_SUM_DRIVE 0 WE_SUM 0 1
vcopy COPY_SUM_DRIVE COPY_SUM 0
xcopy COPY_OUT COPY_SUM 0 rhigh w=1u l=66.54u b=9

.control
* Rf carries the cell's E/Rct, 200 nA at +-200 mV, and the feedback's leakage is that less Rf's
* copy. ngspice accepts an operating point once each current moves by less than reltol of itself
* plus abstol, 200 pA of 200 nA at the default, so reltol is 1e-6, for 0.2 pA plus abstol's 1 pA.
* At reltol 1e-7, and at 1e-6 with abstol at 1 fA, the operating point failed at the fast corner.
option reltol=1e-6
* The transient that ngspice falls back on when the operating point fails leaves a state far from
* it (hundreds of nA at WE at reltol 1e-7), so it is turned off and such a run fails.
optran 1 1 1 0 0 0
op
let gate_pa = i(vleak_gate)*1e12
let switch_pa = i(vleak_switch)*1e12
let feedback_pa = (i(vleak_sum) - i(vcopy))*1e12
let we_pa = gate_pa + switch_pa + feedback_pa
echo "gate_pa = $&gate_pa"
echo "switch_pa = $&switch_pa"
echo "feedback_pa = $&feedback_pa"
echo "we_pa = $&we_pa"
.endc
.end
