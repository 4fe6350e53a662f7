whole circuit from a supply ramp through calibration and judged plateaus
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k range=0
* Full scale is 300 nA in range 1 and ten times that in range 2.
.param current_scale={1+9*range}

* SUPPLY AND REFERENCES
vdd VDD 0 pwl(0 0 100u {vdd})
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55 ramp=1 rise=100u

* PLATEAUS
* Two calibration plateaus at a 0 mV set point come first. Judged plateaus follow, with I_WE held
* within +-300 nA, since Rct adds E/1 MOhm to the source at a set point E; the ends bench takes a
* same-sign full-scale source at +-200 mV. The bench source's command gives its current in uA in
* range 1 and in tens of uA in range 2.
vset_source vset_ideal 0 pwl(0 0 100u 0.55 11m 0.55 11.5m 0.75 15.5m 0.75 16.5m 0.35)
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
* A VCCS follows the command, both here, because a PWL current source or the command under
* PLATEAUS took other time steps and moved the range-1 readout error in its third digit.
vcommand command 0 pwl(0 0 100u -0.2 3m -0.2 3.01m 0.2 5m 0.2 5.01m 0 7m 0 7.01m 0.3 9m 0.3 9.01m -0.3
+ 11m -0.3 11.01m 0.1 13.5m 0.1 13.51m -0.3 15.5m -0.3 15.51m -0.1 18.5m -0.1 18.51m 0.3)
gsource 0 SOURCE command 0 {1u*current_scale}
vsource SOURCE 0 0
flead 0 CELL_WE vsource {1-range}
fcell RE CELL_WE vsource {range}

.csparam range_parameter={range}

.control
* Gear integration at reltol 1e-4 and a 1 TOhm shunt from every node, because with the trapezoidal
* rule, with the split pairs at gear alone, and in one mismatch sample without the shunt, runs
* stopped during the supply ramp at the slow corner ("timestep too small" at IREF). The shunt adds
* under 1.4 pA at any node.
option method=gear reltol=1e-4 rshunt=1e12
* The record carries its stop time, so that a transient cut short fails its measurement.
let stop = 20.5m
tran 0.5u $&stop 0 5u
let stop_time = time*0 + stop
let setpoint = v(vset_ideal) - v(xwe.ideal)
let isource = i(vsource)
let iwe = i(vprobe)
let re = v(RE)
let we = v(WE)
let out = v(OUT)
let vwe = v(VWE)
let bench_range = time*0 + range_parameter
set wr_singlescale
set wr_vecnames
wrdata function.txt setpoint isource re we iwe out vwe stop_time bench_range
.endc
.end
