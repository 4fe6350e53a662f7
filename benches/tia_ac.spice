transimpedance bandwidth
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k range=0

* SUPPLY AND REFERENCES
vdd VDD 0 {vdd}
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55
xset VSET bench_reference level=0.55

* CONTROL PINS
rhold HOLD 0 1k
rsleep SLEEP 0 1k
vrange RANGE_LEVEL 0 {range*vdd}
rrange RANGE_LEVEL RANGE 1k

* CIRCUIT
xdut VDD 0 IREF VWE VSET RE CE WE OUT HOLD SLEEP RANGE tubcell
xcell CE RE CELL_WE bench_cell
vprobe CELL_WE WE 0
cload OUT 0 5p
iin 0 CELL_WE dc 0 ac 1

.control
ac dec 40 1 1meg
let gain = db(v(OUT))
let relative = gain - gain[0]
meas ac bandwidth_hz when relative=-3 fall=1
let transimpedance = abs(v(OUT)[0])*1e-6
echo "transimpedance_mohm = $&transimpedance"
wrdata tia_ac.txt v(OUT)
.endc
.end
