control loop gain, transimpedance loop closed
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k

* SUPPLY AND REFERENCES
vdd VDD 0 {vdd}
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55
xset VSET bench_reference level=0.55

* CONTROL PINS
rhold HOLD 0 1k
rsleep SLEEP 0 1k

* CIRCUIT
* The top level is opened here so that the loop can be broken at ctrl_ota's INN, with S2 and S4
* of the switch block inside it.
xsupply VDD SLEEP VDDA supply_switch
xswitch VDD 0 HOLD SLEEP VSET VWE RE WE CE DRIVE SENSE PLUS cell_switch
xbias VDDA 0 IREF bias_control bias_tia bias
xcontrol VDDA 0 PLUS SENSE_GATE DRIVE bias_control ctrl_ota
xtia VDDA 0 VWE WE WE OUT bias_tia tia_core
vinject SENSE_GATE SENSE dc 0 ac 1
xcell CE RE CELL_WE bench_cell
vprobe CELL_WE WE 0
cload OUT 0 5p

.control
ac dec 50 1 10meg
let loop = -v(SENSE)/v(SENSE_GATE)
let magnitude = db(loop)
let phase = cph(loop)*180/pi
meas ac ugf_hz when magnitude=0 fall=1
meas ac phase_at_ugf find phase at=ugf_hz
let pm = 180 + phase_at_ugf
echo "pm_deg = $&pm"
.endc
.end
