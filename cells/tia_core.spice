.include tia_ota.spice
.include tia_feedback.spice

.subckt tia_core VDD VSS INP INN SUM OUT IBIAS RANGE
xamplifier VDD VSS INP INN first_out middle OUT IBIAS RANGE tia_ota
xfeedback OUT SUM INP RANGE VDD VSS tia_feedback

* COMPENSATION
* Cc returns to the middle node of the pair's output side (indirect compensation), so that FIRST_OUT,
* which follows VDD, carries no supply current into the pair. Sized by the Miller procedure (B. Rani
* and J. K. Dhanoa, "Designing of MOS Transistors in Two Stage OTA with Miller Compensation",
* Section IV): Cc well above 0.22 of the 5 pF load, gm1 / (2 pi Cc) = 70 kHz with gm1 = 4.4 uS, and
* the mirror pole three times above the loop's crossover. Above gm_upper / (2 pi Cc), near 80 kHz,
* the middle node no longer holds Cc's far end, the loop gain stays flat a few dB below 0 dB and the
* gain margin is only 7 dB, so a small direct Cc2 with a nulling resistor carries the compensation on.
xcompensation1 middle OUT cap_cmim w=58u l=58u ; half of Cc 10 pF, one unit under the 5625 um2 of MIM.g
xcompensation2 middle OUT cap_cmim w=58u l=58u ; half of Cc
xnulling OUT damping VSS rhigh w=1u l=33.27u b=9 ; 0.5 MOhm, zero of Cc2 near 310 kHz, below the -180 deg point of the loop
xdirect first_out damping cap_cmim w=26u l=26u ; Cc2 1 pF, a fifth of the former Cc on FIRST_OUT, so a fifth of its supply current remains
.ends tia_core
