.subckt tia_feedback OUT SUM REFERENCE RANGE VDD VSS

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

* SECOND RANGE
xresistor2 OUT f2 VSS rhigh w=1u l=36.7u b=1 ; 110.5 kOhm, with S7's 0.5 kOhm at typical 111 kOhm, so that Rf || Rf2 is 100 kOhm

* S7
* S7 sits at the SUM end of Rf2, where both its sides stay near VWE in range 2, so its resistance
* does not follow OUT and adds gain, not nonlinearity. At the OUT end a 4 um transmission gate
* leaked 19 pA through Rf2 into SUM at OUT = 0.15 V (fast), and any size peaked at mid-supply at
* the slow corner (32 kOhm for 2 um). S7 is a T-switch: in range 1 its middle node is held at VWE,
* so the inner half has no voltage across it and the outer half's leakage flows into VWE. The inner
* half's gate overlaps leak into SUM, about 7 pA from each device at fast and of opposite sign, so
* its PMOS is small.
xswitch_outer_n f2 RANGE tee VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; both halves 4.2 to 5.5 kOhm at slow over +-40 mV about VWE, 0.5 kOhm at typical
xswitch_outer_p f2 range_bar tee VDD sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; twice the NMOS, so that the resistance is symmetric about VWE at slow
xswitch_inner_n SUM RANGE tee VSS sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u ; drain strips on SUM
xswitch_inner_p SUM range_bar tee tee sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; a 32 um PMOS leaked 57 pA into SUM from its gate at fast; well on the middle node, so that no well junction leaks into SUM
xtie tee range_bar REFERENCE VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the middle node and Cf2 at VWE in range 1

* CF2
* With Cf alone the range-2 feedback zero sits at 16 kHz, above the TIA loop's crossover of 14 kHz,
* and the loop crossed at -141 deg (39 deg of margin at fast, Rs 1 kOhm). Twelve units of Cf's
* 6.25 pF from OUT to S7's middle node put the zero at 9 kHz. The middle node sits at VWE in range 1,
* so that S7 closes onto charged plates; on F2, which follows OUT in range 1, Cf2 dumped its charge
* into WE at the switch and moved the cell by 30 mV. In range 1 Cf2 loads OUT toward VWE.
xcap_range1 tee OUT cap_cmim w=64.5u l=64.5u ; unit
xcap_range2 tee OUT cap_cmim w=64.5u l=64.5u ; unit
xcap_range3 tee OUT cap_cmim w=64.5u l=64.5u ; unit
xcap_range4 tee OUT cap_cmim w=64.5u l=64.5u ; unit
xcap_range5 tee OUT cap_cmim w=64.5u l=64.5u ; unit
xcap_range6 tee OUT cap_cmim w=64.5u l=64.5u ; unit
xcap_range7 tee OUT cap_cmim w=64.5u l=64.5u ; unit
xcap_range8 tee OUT cap_cmim w=64.5u l=64.5u ; unit
xcap_range9 tee OUT cap_cmim w=64.5u l=64.5u ; unit
xcap_range10 tee OUT cap_cmim w=64.5u l=64.5u ; unit
xcap_range11 tee OUT cap_cmim w=64.5u l=64.5u ; unit
xcap_range12 tee OUT cap_cmim w=64.5u l=64.5u ; unit

* RANGE DRIVE
xinvert_n range_bar RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xinvert_p range_bar RANGE VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic PMOS at 0.5 um for its leakage, as in the switch block
.ends tia_feedback
