control OTA input noise, offset and gain, driving RE through Rs as in the cell
* INP is held and a source draws the cell current from RE, so CE moves by Rs I and RE by the
* finite-gain share of that, while the common mode stays where the circuit has it.
.param rs=10k range=0

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
vrange RANGE 0 {range*vdd}
iref IREF 0 100n
xbias VDD 0 IREF BIAS_CONTROL BIAS_TIA bias
xtia VDD 0 VWE_IDLE SUM_IDLE SUM_IDLE OUT_IDLE BIAS_TIA RANGE tia_core
vwe_idle VWE_IDLE 0 0.55

* OTA
* INN takes its gate current through a 0 V ammeter, the leakage at RE.
vinp INP 0 dc 0.55 ac 0
xcontrol VDD 0 INP INN CE BIAS_CONTROL RANGE ctrl_ota
vleak RE INN 0
rs CE RE {rs}
isource RE 0 dc 0
cdl RE 0 1n
.csparam full_scale={300n*(1+9*range)}
.csparam source_step={10n*(1+9*range)}

.control
* STATIC
let lowest = -full_scale
dc isource $&lowest $&full_scale $&source_step
let current = "i-sweep"
let ce = v(CE)
let re = v(RE)
let inp = v(INP)
let gate = i(vleak)
setscale current
set wr_singlescale
set wr_vecnames
wrdata control_dc.txt ce re inp gate

* NOISE
* RE is the output here: Rs carries no noise current into it, so RE holds INP plus the OTA's own
* input noise.
noise v(RE) vinp dec 20 0.1 100 1
setplot noise1
wrdata control_noise.txt inoise_spectrum
.endc
.end
