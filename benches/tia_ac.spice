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

* BENCH SOURCE
* In range 1 the source sits on the WE lead, so that CE never carries it. In range 2 it sits across
* the cell, from RE to WE, so that CE carries the full current and both output stages work at both
* signs. The two copies follow one source through a 0 V ammeter.
isource 0 SOURCE dc 0 ac 1
vsource SOURCE 0 0
flead 0 CELL_WE vsource {1-range}
fcell RE CELL_WE vsource {range}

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
