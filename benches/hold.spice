cell held through the supply ramp and released at 0 and +-200 mV
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k range=0

* SUPPLY AND REFERENCES
vdd VDD 0 pwl(0 0 100u {vdd})
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55 ramp=1 rise=100u

* SCHEDULE
* Power-up held and a release at 0 mV, then releases at +200 and -200 mV, each set while held.
* The last two releases carry 300 nA of I_WE: -200 mV with the source at -100 nA, then +200 mV
* with the source at +100 nA.
vset_source vset_ideal 0 pwl(0 0 100u 0.55 5.5m 0.55 5.51m 0.75 9.5m 0.75 9.51m 0.35 17.5m 0.35 17.51m 0.75)
rset vset_ideal VSET 10k
vhold_command hold_command 0 pwl(0 1 3m 1 3.0001m 0 5m 0 5.0001m 1 6m 1 6.0001m 0 9m 0 9.0001m 1
+ 10m 1 10.0001m 0 13m 0 13.0001m 1 14m 1 14.0001m 0 17m 0 17.0001m 1 18m 1 18.0001m 0)
vcommand command 0 pwl(0 0 13.5m 0 13.51m -0.1 17.5m -0.1 17.51m 0.1)
gsource 0 CELL_WE command 0 1u

* CONTROL PINS
* A commanded high follows the supply, as a logic output on the same supply would.
bhold hold_ideal 0 v=v(VDD)*v(hold_command)
rhold hold_ideal HOLD 1k
rsleep SLEEP 0 1k
vrange RANGE_LEVEL 0 {range*vdd}
rrange RANGE_LEVEL RANGE 1k

* CIRCUIT
xdut VDD 0 IREF VWE VSET RE CE WE OUT HOLD SLEEP RANGE tubcell
xcell CE RE CELL_WE bench_cell_grounded
vprobe CELL_WE WE 0
cload OUT 0 5p

.control
* Gear integration at reltol 1e-5 and a 1 TOhm shunt from every node, because with less the solver
* stopped at edges of HOLD ("timestep too small" at IREF), at slow and at two crossings with the
* circuit and at slow with the planted phase-drive fault. The shunt adds under 1.4 pA at any node.
option method=gear reltol=1e-5 rshunt=1e12
let stop = 21m
tran 0.5u $&stop 0 5u
let stop_time = time*0 + stop
let hold = v(hold_command)
let setpoint = v(vset_ideal) - v(xwe.ideal)
let isource = v(command)*1u
let re = v(RE)
let we = v(WE)
let icell = i(vprobe)
let out = v(OUT)
let vwe = v(VWE)
set wr_singlescale
set wr_vecnames
wrdata hold.txt stop_time hold setpoint isource re we icell out vwe
.endc
.end
