.subckt tia_feedback OUT SUM VSS

* RESISTOR
xresistor OUT SUM VSS rhigh w=1u l=66.54u b=9 ; 1 MOhm typical in ten legs of 1 um for matching

* CAPACITOR
* Sixteen 6.25 pF units make Cf = 100 pF, each under the 8 pF limit of the kit's cmim PCell. The bottom plates sit on OUT to keep their substrate load off SUM.
xcap1 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap2 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap3 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap4 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap5 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap6 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap7 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap8 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap9 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap10 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap11 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap12 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap13 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap14 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap15 SUM OUT cap_cmim w=64.5u l=64.5u ; unit
xcap16 SUM OUT cap_cmim w=64.5u l=64.5u ; unit

.ends tia_feedback
