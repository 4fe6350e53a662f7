.subckt tubcell VDD VSS IREF VWE VSET RE CE WE OUT HOLD SLEEP RANGE
xsupply VDD SLEEP VDDA supply_switch
xswitch VDD VSS HOLD SLEEP VSET VWE RE WE CE DRIVE SENSE PLUS cell_switch
xbias VDDA VSS IREF bias_control bias_tia bias
xcontrol VDDA VSS PLUS SENSE DRIVE bias_control RANGE ctrl_ota
xtia VDDA VSS VWE WE WE OUT bias_tia RANGE tia_core
.ends
