closed-loop kicks: a current pulse into WE, then a set-point step
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k range=0

* SUPPLY AND REFERENCES
vdd VDD 0 {vdd}
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55

* SCHEDULE
* 100 nA for 2 us into WE at 50 us puts 0.2 pC on Cf, 2 mV at OUT that decays with Rf Cf. The set
* point steps by 1 mV at 1 ms, after the late window of the first kick.
vkick kick_command 0 pwl(0 0 50u 0 50.1u 0.1 52u 0.1 52.1u 0)
gkick 0 CELL_WE kick_command 0 1u
vset_source vset_ideal 0 pwl(0 0.55 1m 0.55 1.001m 0.551)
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

.control
option method=gear
* The step is short enough to follow a ringing near 1 MHz, which a loop with a second crossing
* would show.
let stop = 1.9m
tran 0.1u $&stop 0 0.1u
let stop_time = time*0 + stop
let kick = v(kick_command)*1u
let setpoint = v(vset_ideal)
let out = v(OUT)
let re = v(RE)
set wr_singlescale
set wr_vecnames
wrdata kick.txt stop_time kick setpoint out re
.endc
.end
