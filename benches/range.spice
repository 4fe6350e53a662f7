range changes at +300 and -300 nA, from a supply ramp
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k

* SUPPLY AND REFERENCES
vdd VDD 0 pwl(0 0 100u {vdd})
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55 ramp=1 rise=100u
xset VSET bench_reference level=0.55 ramp=1 rise=100u

* SCHEDULE
* The source rises with the supply to +300 nA and turns to -300 nA at 7 ms. At each sign RANGE
* rises 3 ms after the last change and falls 2 ms later.
vcommand command 0 pwl(0 0 100u 0.3 7m 0.3 7.001m -0.3)
vrange_command range_command 0 pwl(0 0 3m 0 3.0001m 1 5m 1 5.0001m 0 10m 0 10.0001m 1 12m 1 12.0001m 0)

* BENCH SOURCE
* The source sits across the cell, from RE to WE, in both ranges, so that CE carries the current.
gsource RE CELL_WE command 0 1u

* CONTROL PINS
* A commanded high follows the supply, as a logic output on the same supply would.
rhold HOLD 0 1k
rsleep SLEEP 0 1k
brange range_ideal 0 v=v(VDD)*v(range_command)
rrange range_ideal RANGE 1k

* CIRCUIT
xdut VDD 0 IREF VWE VSET RE CE WE OUT HOLD SLEEP RANGE tubcell
xcell CE RE CELL_WE bench_cell
vprobe CELL_WE WE 0
cload OUT 0 5p

.control
* Gear integration at reltol 1e-5 and a 1 TOhm shunt from every node, as in the hold bench, because
* with the trapezoidal rule the runs at typical and slow stopped during the supply ramp ("timestep
* too small" at IREF). The shunt adds under 1.4 pA at any node.
option method=gear reltol=1e-5 rshunt=1e12
* The record carries its stop time, so that a transient cut short fails its measurement.
let stop = 14m
tran 0.5u $&stop 0 5u
let stop_time = time*0 + stop
let range = v(range_command)
let setpoint = v(xset.ideal) - v(xwe.ideal)
let isource = v(command)*1u
let re = v(RE)
let we = v(WE)
let iwe = i(vprobe)
let out = v(OUT)
let vwe = v(VWE)
set wr_singlescale
set wr_vecnames
wrdata range.txt stop_time range setpoint isource re we iwe out vwe
.endc
.end
