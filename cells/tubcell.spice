.subckt tubcell VDD VSS IREF VWE VSET RE CE WE OUT
xbias VDD VSS IREF bias_control bias_tia bias
xcontrol VDD VSS VSET RE CE bias_control ctrl_ota
xtia VDD VSS VWE WE WE OUT bias_tia tia_core
.ends
