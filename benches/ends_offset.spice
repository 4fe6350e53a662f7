cell potential error at the set-point ends with a full-scale source of the same sign
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k
* The source at the ends, in uA.
.param source=0.3

* SUPPLY AND REFERENCES
* The set point and the source rise with the supply to +200 mV and +300 nA, then move to -200 mV
* and -300 nA, so that I_WE is the source plus E/Rct, 500 nA of either sign.
vdd VDD 0 pwl(0 0 100u {vdd})
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55 ramp=1 rise=100u
vset_source vset_ideal 0 pwl(0 0 100u 0.75 3m 0.75 3.5m 0.35)
rset vset_ideal VSET 10k
vcommand command 0 pwl(0 0 100u {source} 3m {source} 3.5m {-source})
gsource 0 CELL_WE command 0 1u

* CONTROL PINS
rhold HOLD 0 1k
rsleep SLEEP 0 1k
* Range 1 alone, since the ends are those of the source on the WE lead.
rrange RANGE 0 1k

* CIRCUIT
xdut VDD 0 IREF VWE VSET RE CE WE OUT HOLD SLEEP RANGE tubcell
xcell CE RE CELL_WE bench_cell
vprobe CELL_WE WE 0
cload OUT 0 5p

.control
* Gear at reltol 1e-4, as the offset bench, whose mismatch samples stopped in the supply ramp at
* the default method.
option method=gear reltol=1e-4
tran 1u 6.5m 0 5u
let error = (v(RE) - v(WE) - v(vset_ideal) + v(xwe.ideal))*1e3
meas tran potential_error_positive_mv avg error from=2.5m to=3m
meas tran potential_error_negative_mv avg error from=6m to=6.5m
.endc
.end
