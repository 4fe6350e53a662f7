cell held through sleep, waking and release, in the sequence of the datasheet
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k range=0

* SUPPLY AND REFERENCES
vdd VDD 0 pwl(0 0 100u {vdd})
xwe VWE bench_reference level=0.55 ramp=1 rise=100u
xset VSET bench_reference level=0.55 ramp=1 rise=100u

* SCHEDULE
* Power-up asleep, wake and release at 0 mV; then hold, sleep, wake and release once more.
* IREF is off whenever SLEEP is high, as the SoC's own bias generator would be.
vhold_command hold_command 0 pwl(0 1 3m 1 3.0001m 0 4m 0 4.0001m 1 8m 1 8.0001m 0)
vsleep_command sleep_command 0 pwl(0 1 1m 1 1.0001m 0 4.1m 0 4.1001m 1 6m 1 6.0001m 0)
bsink IREF 0 i=100n*(1-v(sleep_command))*(1-exp(-max(v(IREF),0)/10m))

* CONTROL PINS
bhold hold_ideal 0 v=v(VDD)*v(hold_command)
rhold hold_ideal HOLD 1k
bsleep sleep_ideal 0 v=v(VDD)*v(sleep_command)
rsleep sleep_ideal SLEEP 1k
vrange RANGE_LEVEL 0 {range*vdd}
rrange RANGE_LEVEL RANGE 1k

* CIRCUIT
xdut VDD 0 IREF VWE VSET RE CE WE OUT HOLD SLEEP RANGE tubcell
xcell CE RE CELL_WE bench_cell_grounded
vprobe CELL_WE WE 0
cload OUT 0 5p

.control
* Gear integration at reltol 1e-5, as in the hold bench, and a 1 TOhm shunt from every node,
* because with less the solver stopped at slow at an edge of HOLD and in the supply ramp ("timestep
* too small"; at reltol 1e-4 with the leaves extracted, at slow and Rs 10 kOhm). The shunt adds
* under 1.4 pA at any node, and a few tens of pA to the supply current in sleep.
option method=gear reltol=1e-5 rshunt=1e12
let stop = 9m
tran 0.5u $&stop 0 5u
let stop_time = time*0 + stop
let hold = v(hold_command)
let sleep = v(sleep_command)
let setpoint = v(xset.ideal) - v(xwe.ideal)
let re = v(RE)
let we = v(WE)
let idd = -i(vdd)
let vwe = v(VWE)
set wr_singlescale
set wr_vecnames
wrdata sleep.txt stop_time hold sleep setpoint re we idd vwe
.endc
.end
