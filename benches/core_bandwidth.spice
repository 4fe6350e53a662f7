transimpedance bandwidth of tia_core alone
.include cells/tia_core.spice
.include benches/bench_cell.spice
.param range=0

* SUPPLY, BIAS AND REFERENCES
* The control loop is stood in for by a reference at RE, so that the bench cell's 1 nF || 1 MOhm
* loads SUM as it does below the control loop's crossover.
vdd VDD 0 {vdd}
vrange RANGE 0 {range*vdd}
ibias VDD IBIAS 100n
xwe VWE bench_reference level=0.55
xre RE bench_reference level=0.55

* CIRCUIT
xdut VDD 0 VWE WE WE OUT IBIAS RANGE tia_core
cdl RE WE 1n
rct RE WE 1meg
cload OUT 0 5p
iin 0 WE dc 0 ac 1

.control
ac dec 40 1 1meg
let gain = db(v(OUT))
let relative = gain - gain[0]
meas ac bandwidth_hz when relative=-3 fall=1
.endc
.end
