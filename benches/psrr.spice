output supply rejection
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k range=0

* SUPPLY AND REFERENCES
vdd VDD 0 dc {vdd} ac 1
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

.control
ac dec 20 10 100k
let rejection = -db(v(OUT))
meas ac psrr_db find rejection at=100
meas ac psrr_1khz_db find rejection at=1k
meas ac psrr_10khz_db find rejection at=10k
set wr_singlescale
set wr_vecnames
wrdata psrr.txt rejection
.endc
.end
