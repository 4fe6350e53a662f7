mirror ratios of the bias block alone
.include cells/bias.spice

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref IREF 0 100n

* OTA DIODES
* Copies of the local NMOS diodes of ctrl_ota (four 1/16 um units) and of the TIA (one 2/16 um),
* so that each output sits where the OTA's diode puts it at this corner.
xdut VDD 0 IREF IB_CTRL IB_TIA bias
vcontrol IB_CTRL CONTROL_DIODE 0
vtia IB_TIA TIA_DIODE 0
xcontrol_diode CONTROL_DIODE CONTROL_DIODE 0 0 sg13_lv_nmos w=4u l=16u ng=4 as=1.36p ad=1.36p ps=10.72u pd=10.72u
xtia_diode TIA_DIODE TIA_DIODE 0 0 sg13_lv_nmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
op
let control_ratio = i(vcontrol)/100n
let tia_ratio = i(vtia)/100n
let control_error_pct = 100*(control_ratio - 1)
let tia_error_pct = 100*(tia_ratio - 1)
let ratio_error_max = 100*max(abs(control_ratio - 1), abs(tia_ratio - 1))
let control_diode_v = v(IB_CTRL)
let tia_diode_v = v(IB_TIA)
let reference_v = v(IREF)
echo "control_ratio = $&control_ratio"
echo "tia_ratio = $&tia_ratio"
echo "control_error_pct = $&control_error_pct"
echo "tia_error_pct = $&tia_error_pct"
echo "ratio_error_max = $&ratio_error_max"
echo "control_diode_v = $&control_diode_v"
echo "tia_diode_v = $&tia_diode_v"
echo "reference_v = $&reference_v"
.endc
.end
