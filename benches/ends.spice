whole circuit held from a supply ramp, calibrated at 0 mV, then at the set-point ends with a same-sign full-scale source
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k
* The source at the ends, in uA.
.param source=0.3

* SUPPLY AND REFERENCES
vdd VDD 0 pwl(0 0 100u {vdd})
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55 ramp=1 rise=100u

* PLATEAUS
* Held through the ramp and released at 2 ms, as the datasheet's sequence asks. The two
* calibration plateaus at 0 mV come first (-200 and +200 nA), then +200 mV with +300 nA and
* -200 mV with -300 nA, where I_WE is 500 nA of either sign.
vset_source vset_ideal 0 pwl(0 0 100u 0.55 6m 0.55 6.5m 0.75 9.5m 0.75 10m 0.35)
rset vset_ideal VSET 10k
vhold_command hold_command 0 pwl(0 1 2m 1 2.0001m 0)
vcommand command 0 pwl(0 0 100u -0.2 4m -0.2 4.01m 0.2 6m 0.2 6.01m {source} 9.5m {source} 9.51m {-source})
gsource 0 SOURCE command 0 1u
vsource SOURCE 0 0
flead 0 CELL_WE vsource 1

* CONTROL PINS
* A commanded high follows the supply, as a logic output on the same supply would.
bhold hold_ideal 0 v=v(VDD)*v(hold_command)
rhold hold_ideal HOLD 1k
rsleep SLEEP 0 1k
* Range 1 alone, since the ends are those of the source on the WE lead.
rrange RANGE 0 1k

* CIRCUIT
xdut VDD 0 IREF VWE VSET RE CE WE OUT HOLD SLEEP RANGE tubcell
xcell CE RE CELL_WE bench_cell
vprobe CELL_WE WE 0
cload OUT 0 5p

.control
* Gear at reltol 1e-4, as the function bench; unlike it, this bench finishes at every corner
* without a shunt on its nodes.
option method=gear reltol=1e-4
let stop = 13m
tran 0.5u $&stop 0 5u
let stop_time = time*0 + stop
let setpoint = v(vset_ideal) - v(xwe.ideal)
let isource = i(vsource)
let iwe = i(vprobe)
let re = v(RE)
let we = v(WE)
let out = v(OUT)
let vwe = v(VWE)
let bench_range = time*0
set wr_singlescale
set wr_vecnames
wrdata ends.txt setpoint isource re we iwe out vwe stop_time bench_range
.endc
.end
