transimpedance linearity over full scale
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k

* SUPPLY AND REFERENCES
vdd VDD 0 {vdd}
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55
xset VSET bench_reference level=0.55

* CONTROL PINS
rhold HOLD 0 1k
rsleep SLEEP 0 1k

* CIRCUIT
xdut VDD 0 IREF VWE VSET RE CE WE OUT HOLD SLEEP tubcell
xcell CE RE CELL_WE bench_cell
vprobe CELL_WE WE 0
cload OUT 0 5p
isource 0 CELL_WE dc 0

.control
dc isource -300n 300n 10n
let isource = "i-sweep"
let iwe = i(vprobe)
let out = v(OUT)
setscale isource
set wr_singlescale
set wr_vecnames
wrdata linearity.txt iwe out
.endc
.end
