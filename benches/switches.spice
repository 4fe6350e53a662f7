switch and header figures against their budgets
.include benches/bench_cell.spice

* SUPPLY AND CONTROL PINS
vdd VDD 0 {vdd}
vrun RUN 0 0
vsleep SLEEP VDD 0

* S2 AND S1 IN RUN
* 1 uA flows from DRIVE through S2 into CE, whose level is swept over the set-point range.
* RE sits 200 mV above WE, so S1 has the largest set point across it.
xswitch VDD 0 RUN RUN VSET VWE RE WE CE DRIVE SENSE PLUS cell_switch
idrive 0 DRIVE 1u
vce CE 0 0.55
vset VSET 0 0.55
vwe VWE 0 0.55
vre RE 0 0.75
vwe_pin WE 0 0.55

* S1 WITH NOTHING ACROSS
* S1 and S8 are the switches at WE, and S8 has VWE at WE's level here. The same block with RE at WE
* gives the junction leakage of WE alone, which is taken off, so what is left is S1's channel.
xswitch_level VDD 0 RUN RUN VSET VWE RE_LEVEL WE_LEVEL CE_LEVEL DRIVE_LEVEL SENSE_LEVEL PLUS_LEVEL cell_switch
vre_level RE_LEVEL 0 0.55
vwe_level WE_LEVEL 0 0.55
vce_level CE_LEVEL 0 0.55
vdrive_level DRIVE_LEVEL 0 0.55

* S1 IN HOLD
* 1 uA flows from RE through S1 into WE, which follows the swept level.
xswitch_hold VDD 0 VDD RUN VSET VWE RE_HOLD CE CE_HOLD DRIVE_HOLD SENSE_HOLD PLUS_HOLD cell_switch
ire_hold 0 RE_HOLD 1u
vce_hold CE_HOLD 0 0.55
vdrive_hold DRIVE_HOLD 0 0.55

* HEADER
* One header carries the 3.3 uA of the blocks behind it; the other is off with VDDA at VSS.
xsupply VDD RUN VDDA supply_switch
iload VDDA 0 3.3u
xsupply_off VDD SLEEP VDDA_OFF supply_switch
vdda_off VDDA_OFF 0 0

.control
op
let s1_off_pa = (i(vwe_pin) - i(vwe_level))*1e12
let header_ohm = (v(VDD) - v(VDDA))/3.3u
let header_off_na = i(vdda_off)*1e9
echo "s1_off_pa = $&s1_off_pa"
echo "header_ohm = $&header_ohm"
echo "header_off_na = $&header_off_na"
dc vce 0.35 0.75 0.01
let s2 = (v(DRIVE) - v(CE))/1u
let s2_ohm = vecmax(s2)
let s1 = (v(RE_HOLD) - v(CE))/1u
let s1_on_ohm = vecmax(s1)
echo "s2_ohm = $&s2_ohm"
* Cdl of the bench cell discharges to 1 % of its potential in ln(100) time constants.
let s1_discharge_us = ln(100)*s1_on_ohm*1n*1e6
echo "s1_on_ohm = $&s1_on_ohm"
echo "s1_discharge_us = $&s1_discharge_us"
.endc
.end
