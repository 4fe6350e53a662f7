cell current after a 20 mV set-point step
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k

* SUPPLY AND REFERENCES
vdd VDD 0 pwl(0 0 20u {vdd})
iref IREF 0 100n
xwe VWE bench_reference level=0.55 ramp=1 rise=20u
vset_source vset_ideal 0 pwl(0 0 20u 0.55 1m 0.55 1.001m 0.57)
rset vset_ideal VSET 10k

* CIRCUIT
xdut VDD 0 IREF VWE VSET RE CE WE OUT tubcell
xcell CE RE CELL_WE bench_cell
vprobe CELL_WE WE 0
cload OUT 0 5p

.control
tran 0.2u 4m 0 2u
let setpoint = v(vset_ideal) - v(xwe.ideal)
let icell = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata step.txt setpoint icell
.endc
.end
