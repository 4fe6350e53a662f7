.subckt tia_ota VDD VSS INP INN FIRST_OUT MIDDLE OUT IBIAS RANGE

* BIAS
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long and narrow, Vgs 0.17 V at 100 nA fast

* TAIL
xtail1 tail IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xtail2 tail IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xtail3 tail IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; three diode units, 0.3 uA

* INPUT PAIR
* Each device is drawn as two series devices on one gate, 30 um toward the tail and 10 um above it,
* so that Cc can return to the middle node, which does not follow VDD. The long lower half keeps its
* channel conductance (3.4 uS at slow) below the upper half's gm (5.3 uS), so most of the current
* through Cc reaches FIRST_OUT. A 4 um lower half sends it into the tail, and the TIA loop gain then
* crosses 0 dB three times.
xinn_lower middle_mirror INN tail VSS sg13_lv_nmos w=40u l=30u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; gate area and current of the 40/40 um device, 3.75 nA/um, gm/ID 28 /V (gm/ID tables)
xinn_upper mirror INN middle_mirror VSS sg13_lv_nmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; rest of the 40 um length, long L for gain
xinp_lower MIDDLE INP tail VSS sg13_lv_nmos w=40u l=30u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; as xinn_lower, area for 1/f
xinp_upper FIRST_OUT INP MIDDLE VSS sg13_lv_nmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; as xinn_upper, common gate for the current through Cc

* MIRROR
xload_diode mirror mirror VDD VDD sg13_lv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; PMOS flicker 23 uV um/rtHz (gm/ID tables) sets the area, pole 206 kHz at fast, over three times the TIA loop's crossover
xload FIRST_OUT mirror VDD VDD sg13_lv_pmos w=40u l=10u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; copy of the diode side

* OUTPUT STAGE
* Fingers stay at 10 um because wider single fingers of the kit model need about 0.15 V more Vsg.
xdrive OUT FIRST_OUT VDD VDD sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u ; Vsg of the mirror at 1.3 uA, no systematic offset; gm6 36 uS puts the output pole near 1 MHz with 5.8 pF at OUT
xsink1 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xsink2 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xsink3 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xsink4 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xsink5 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xsink6 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xsink7 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xsink8 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xsink9 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xsink10 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xsink11 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xsink12 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; diode unit
xsink13 OUT IBIAS VSS VSS sg13_lv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; thirteen diode units, 1.3 uA for gain at 0.15 V out

* SECOND RANGE SINK
* In range 2 the TIA sinks up to 3 uA through Rf || Rf2 for a positive cell current, so RANGE
* switches in 28 more diode units, drawn as fingers of the unit.
xsink_range range_sink IBIAS VSS VSS sg13_lv_nmos w=56u l=16u ng=28 as=11.24p ad=10.64p ps=71.24u pd=66.64u ; 2.8 uA drawn; at slow 3.0 uA, 4.5 uA in all against 3 uA
xsink_switch OUT RANGE range_sink VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; a few mV at 2.8 uA

.ends tia_ota
