transimpedance loop gain, control loop closed
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k

* SUPPLY AND REFERENCES
vdd VDD 0 {vdd}
iref IREF 0 100n
xwe VWE bench_reference level=0.55
xset VSET bench_reference level=0.55

* CIRCUIT
* The top level is opened here so that the loop can be broken at the gate of INN.
xbias VDD 0 IREF bias_control bias_tia bias
xcontrol VDD 0 VSET RE CE bias_control ctrl_ota
xtia VDD 0 VWE SENSE WE OUT bias_tia tia_core
vinject SENSE WE dc 0 ac 1
xcell CE RE CELL_WE bench_cell
vprobe CELL_WE WE 0
cload OUT 0 5p

.control
ac dec 50 1 10meg
let loop = -v(WE)/v(SENSE)
let magnitude = db(loop)
let phase = cph(loop)*180/pi
meas ac ugf_hz when magnitude=0 fall=1
meas ac phase_at_ugf find phase at=ugf_hz
let pm = 180 + phase_at_ugf
echo "pm_deg = $&pm"
.endc
.end
