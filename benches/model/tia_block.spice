TIA input noise, offset, gain and Rf through the pins of tia_core
.param range=0
* INN is joined to SUM as in the whole circuit. With nothing else at SUM the core is a follower
* through Rf || Cf, so OUT carries the OTA's input noise plus Rf's own noise across Rf || Cf.

* SUPPLY AND BIAS
vdd VDD 0 {vdd}
vrange RANGE 0 {range*vdd}
iref IREF 0 100n
xbias VDD 0 IREF BIAS_CONTROL BIAS_TIA bias
xcontrol VDD 0 VSET_IDLE CE_IDLE CE_IDLE BIAS_CONTROL RANGE ctrl_ota
vset_idle VSET_IDLE 0 0.55

* CORE
vinp INP 0 dc 0.55 ac 0
xtia VDD 0 INP INN SUM OUT BIAS_TIA RANGE tia_core
vleak SUM INN 0
isource 0 SUM dc 0 ac 1
cload OUT 0 5p
.csparam full_scale={300n*(1+9*range)}
.csparam source_step={10n*(1+9*range)}

.control
* STATIC
let lowest = -full_scale
dc isource $&lowest $&full_scale $&source_step
let current = "i-sweep"
let gate = i(vleak)
let we = v(INN)
let out = v(OUT)
let inp = v(INP)
setscale current
set wr_singlescale
set wr_vecnames
wrdata tia_dc.txt gate we out inp

* TRANSIMPEDANCE
ac dec 20 0.1 100
let impedance_real = real(v(OUT))
let impedance_imaginary = imag(v(OUT))
wrdata tia_ac.txt impedance_real impedance_imaginary

* NOISE
noise v(OUT) vinp dec 20 0.1 100 1
setplot noise1
wrdata tia_noise.txt inoise_spectrum
.endc
.end
