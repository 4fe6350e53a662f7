.include tia_ota.spice
.include tia_feedback.spice

.subckt tia_core VDD VSS INP INN SUM OUT IBIAS
xamplifier VDD VSS INP INN first_out OUT IBIAS tia_ota
xfeedback OUT SUM VSS tia_feedback
xcompensation first_out OUT cap_cmim w=58u l=58u ; Cc 5 pF, GBW near 80 kHz with gm1 of 4.4 uS
.ends tia_core
