closed-loop kicks: a current pulse into WE, then a set-point step
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k range=0
* Full scale is 300 nA in range 1 and ten times that in range 2.
.param current_scale={1+9*range}

* SUPPLY AND REFERENCES
vdd VDD 0 {vdd}
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55

* SCHEDULE
* 100 nA for 2 us into WE at 50 us puts 0.2 pC on Cf, 2 mV at OUT that decays with Rf Cf; range 2
* takes ten times the pulse. The set point steps by 1 mV at 1 ms, after the late window of the
* first kick.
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

* BENCH SOURCE
* In range 1 the source sits on the WE lead, so that CE never carries it. In range 2 it sits across
* the cell, from RE to WE, so that CE carries the full current and both output stages work at both
* signs. The two copies follow one source through a 0 V ammeter.
* The command sits beside its VCCS, because with the command under SCHEDULE the solver found
* another operating point and moved the range-1 ratios in their second digit.
vkick kick_command 0 pwl(0 0 50u 0 50.1u 0.1 52u 0.1 52.1u 0)
gkick 0 SOURCE kick_command 0 {1u*current_scale}
vsource SOURCE 0 0
flead 0 CELL_WE vsource {1-range}
fcell RE CELL_WE vsource {range}

.control
option method=gear
* The step is short enough to follow a ringing near 1 MHz, which a loop with a second crossing
* would show.
let stop = 1.9m
tran 0.1u $&stop 0 0.1u
let stop_time = time*0 + stop
let kick = i(vsource)
let setpoint = v(vset_ideal)
let out = v(OUT)
let re = v(RE)
set wr_singlescale
set wr_vecnames
wrdata kick.txt stop_time kick setpoint out re
.endc
.end
