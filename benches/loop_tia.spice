transimpedance loop gain, control loop closed
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k range=0 source=0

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
* The top level is opened here so that the loop can be broken at the gate of INN.
xsupply VDD SLEEP VDDA supply_switch
xswitch VDD 0 HOLD SLEEP VSET VWE RE WE CE DRIVE SENSE PLUS cell_switch
xbias VDDA 0 IREF bias_control bias_tia bias
xcontrol VDDA 0 PLUS SENSE DRIVE bias_control RANGE ctrl_ota
xtia VDDA 0 VWE TIA_GATE WE OUT bias_tia RANGE tia_core
vinject TIA_GATE WE dc 0 ac 1
iinject 0 TIA_GATE dc 0 ac 0
xcell CE RE CELL_WE bench_cell
vprobe CELL_WE WE 0
cload OUT 0 5p

* BENCH SOURCE
* In range 1 the source sits on the WE lead, so that CE never carries it. In range 2 it sits across
* the cell, from RE to WE, so that CE carries the full current and both output stages work at both
* signs. The two copies follow one source through a 0 V ammeter.
isource 0 SOURCE dc {source}
vsource SOURCE 0 0
flead 0 CELL_WE vsource {1-range}
fcell RE CELL_WE vsource {range}

* At +-3 uA in range 2 the .op can otherwise settle with RE near VDD; with RE, WE, CE and OUT alone
* it still did at +3 uA in loop_tia, typical.
.nodeset v(RE)=0.55 v(WE)=0.55 v(CE)={0.55+range*source*rs} v(OUT)={0.55-source*1e6/(1+9*range)}
+ v(DRIVE)={0.55+range*source*rs} v(SENSE)=0.55 v(TIA_GATE)=0.55

.control
* Middlebrook's double injection, a voltage run and then a current run at the break. A voltage
* source alone reads the gain high above 1 MHz, up to +11 dB in the control loop at 100 MHz,
* because the impedances on either side of the break are alike there.
ac dec 50 1 1g
let voltage_ratio = -v(WE)/v(TIA_GATE)
alter vinject ac = 0
alter iinject ac = 1
ac dec 50 1 1g
* vinject carries current from the gate side to the return side.
let current_ratio = i(vinject)/(1 - i(vinject))
let loop = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_real = real(loop)
let loop_imag = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop_tia.txt loop_real loop_imag
.endc
.end
