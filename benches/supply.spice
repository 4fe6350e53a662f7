idle supply current
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k range=0 source=0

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

* BENCH SOURCE
* In range 1 the source sits on the WE lead, so that CE never carries it. In range 2 it sits across
* the cell, from RE to WE, so that CE carries the full current and both output stages work at both
* signs. The two copies follow one source through a 0 V ammeter.
isource 0 SOURCE dc {source}
vsource SOURCE 0 0
flead 0 CELL_WE vsource {1-range}
fcell RE CELL_WE vsource {range}

.control
* Gear integration at reltol 1e-4, because in range 2 the trapezoidal rule stopped during the
* supply ramp at typical, and gear alone at slow, both at Rs 1 kOhm ("timestep too small" at IREF).
option method=gear reltol=1e-4
tran 1u 2m 0 5u
let idd = -i(vdd)*1e6
meas tran idd_ua avg idd from=1.5m to=2m
.endc
.end
