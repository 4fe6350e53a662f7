input leakage at WE and RE
.include benches/bench_cell.spice
.param rs=10k

* SUPPLY AND REFERENCES
vdd VDD 0 {vdd}
iref IREF 0 100n
xwe VWE bench_reference level=0.55
xset VSET bench_reference level=0.55

* CIRCUIT
* The top level is opened so that each OTA's INN takes its gate current through a 0 V ammeter.
xbias VDD 0 IREF BIAS_CONTROL BIAS_TIA bias
xcontrol VDD 0 VSET RE_PIN CE BIAS_CONTROL ctrl_ota
vleak_re RE RE_PIN 0
xtia VDD 0 VWE WE_PIN WE OUT BIAS_TIA tia_core
vleak_we WE WE_PIN 0
xcell CE RE CELL_WE bench_cell
vprobe CELL_WE WE 0
cload OUT 0 5p

.control
op
let we_pa = i(vleak_we)*1e12
let re_pa = i(vleak_re)*1e12
echo "we_pa = $&we_pa"
echo "re_pa = $&re_pa"
.endc
.end
