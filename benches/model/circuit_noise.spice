input-referred current noise of the whole circuit, its spectrum and every device's share
* The circuit of the noise bench. The run also writes the spectrum and prints each device's
* integrated input-referred noise, so that the control OTA's share can be read by name.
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
* In range 1 the source sits on the WE lead and in range 2 across the cell, from RE to WE, as in
* the linearity bench. Both copies follow one input through a 0 V ammeter and add no noise.
iin 0 SOURCE dc 0 ac 1
vsource SOURCE 0 0
flead 0 CELL_WE vsource {1-range}
fcell RE CELL_WE vsource {range}

.control
noise v(OUT) iin dec 20 0.1 100 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata circuit_noise.txt inoise_spectrum
setplot noise2
print all
.endc
.end
