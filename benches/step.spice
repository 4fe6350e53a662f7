cell current after a 20 mV set-point step
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k range=0 source=0

* SUPPLY AND REFERENCES
vdd VDD 0 pwl(0 0 20u {vdd})
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55 ramp=1 rise=20u
* The step waits until 2.5 ms because at the fast corner the cell current is still 10 nA off its
* resting value 1 ms after the supply ramp, and comes within 0.2 nA of it only at 1.5 ms.
vset_source vset_ideal 0 pwl(0 0 20u 0.55 2.5m 0.55 2.501m 0.57)
rset vset_ideal VSET 10k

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

.csparam range_parameter={range}

.control
* Gear integration, because the trapezoidal rule leaves a 0.15 nA alternation from one time
* step to the next in the cell current at the slow corner, which the pre-step figure would read.
option method=gear
* The record carries its stop time, so that a transient cut short fails its measurement.
let stop = 5.5m
tran 0.2u $&stop 0 2u
let stop_time = time*0 + stop
let setpoint = v(vset_ideal) - v(xwe.ideal)
let icell = i(vprobe)
let bench_range = time*0 + range_parameter
set wr_singlescale
set wr_vecnames
wrdata step.txt setpoint icell stop_time bench_range
.endc
.end
