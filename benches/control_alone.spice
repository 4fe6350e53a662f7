loop gain of ctrl_ota alone on the bench cell
.include cells/ctrl_ota.spice
.include benches/bench_cell.spice
.param rs=10k range=0

* SUPPLY, BIAS AND REFERENCES
* WE is held at VWE, as the TIA holds it below its crossover, and the set point is 0 mV.
vdd VDD 0 {vdd}
vrange RANGE 0 {range*vdd}
ibias VDD IBIAS 100n
xset VSET bench_reference level=0.55
vwe WE 0 0.55

* CIRCUIT
* The control loop as it sees ctrl_ota: OUT into CE through S2's 500 Ohm budget, broken at INN.
xdut VDD 0 VSET SENSE_GATE OUT IBIAS RANGE ctrl_ota
rswitch OUT CE 500
xcell CE RE WE bench_cell
vinject SENSE_GATE RE dc 0 ac 1
iinject 0 SENSE_GATE dc 0 ac 0

.nodeset v(RE)=0.55 v(CE)=0.55 v(OUT)=0.55 v(SENSE_GATE)=0.55

.control
* Middlebrook's double injection, as in the whole circuit's loop bench.
ac dec 50 1 1g
let voltage_ratio = -v(RE)/v(SENSE_GATE)
alter vinject ac = 0
alter iinject ac = 1
ac dec 50 1 1g
* vinject carries current from the gate side to the return side.
let current_ratio = i(vinject)/(1 - i(vinject))
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_real = real(loop)
let loop_imag = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop_control.txt loop_real loop_imag
.endc
.end
