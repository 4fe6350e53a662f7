cell potential error at a 0 mV set point
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k range=0

* SUPPLY AND REFERENCES
vdd VDD 0 pwl(0 0 20u {vdd})
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55 ramp=1 rise=20u
xset VSET bench_reference level=0.55 ramp=1 rise=20u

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
* Mismatch samples stopped in the supply ramp at the default method (timestep too small at slow).
option method=gear reltol=1e-4
tran 1u 3m 0 5u
let error = (v(RE) - v(WE) - v(xset.ideal) + v(xwe.ideal))*1e3
meas tran potential_error_mv avg error from=2.5m to=3m
.endc
.end
