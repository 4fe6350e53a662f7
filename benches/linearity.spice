transimpedance linearity over full scale
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k range=0

* SUPPLY AND REFERENCES
vdd VDD 0 {vdd}
xiref IREF bench_current_sink
xwe VWE bench_reference level=0.55
xset VSET bench_reference level=0.55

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
* signs. The two copies follow one swept source through 0 V ammeters.
isource 0 SOURCE dc 0
vsource SOURCE 0 0
flead 0 CELL_WE vsource {1-range}
fcell RE CELL_WE vsource {range}
.csparam full_scale={300n*(1+9*range)}
.csparam source_step={10n*(1+9*range)}
.csparam range_parameter={range}

* Guesses for the sweep's first point, because at -3 uA in range 2 its .op settled in a false state
* at slow, Rs 1 kOhm.
.nodeset v(RE)=0.55 v(WE)=0.55 v(CE)={0.55-range*3u*rs} v(OUT)=0.85

.control
let lowest = -full_scale
dc isource $&lowest $&full_scale $&source_step
let isource = "i-sweep"
let iwe = i(vprobe)
let out = v(OUT)
let bench_range = out*0 + range_parameter
setscale isource
set wr_singlescale
set wr_vecnames
wrdata linearity.txt iwe out bench_range
.endc
.end
