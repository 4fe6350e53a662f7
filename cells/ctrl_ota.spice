.subckt ctrl_ota VDD VSS INP INN OUT IBIAS RANGE

* LOCAL BIAS
* Every NMOS current source is a repeated instance of the diode's unit, so that each copy
* draws its own mismatch and sits at the diode's current density at every corner.
XD1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit w/l 1/16 keeps the diode at 0.14 V or more at the fast corner
XD2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XD3 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XD4 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit

* INPUT STAGE
XT TAIL IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit, 25 nA, kept for the pair's noise; Cc is sized to it instead
* Each pair device is split in two halves on one gate, so that Cc returns to the middle node of the
* output side, which does not follow VDD as FIRST does (indirect compensation).
XP1_SOURCE MIRROR_SPLIT INN TAIL VSS sg13_lv_nmos w=24u l=9u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; 24/18 um in all at 0.5 nA/um, gm/ID 32 /V (gm/ID tables), three times the area of a 24/6 um pair for offset and 1/f
XP1_DRAIN MIRROR INN MIRROR_SPLIT VSS sg13_lv_nmos w=24u l=9u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; upper half long, so that its gain holds the split node still while FIRST follows VDD
XP2_SOURCE SPLIT INP TAIL VSS sg13_lv_nmos w=24u l=9u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; matched to XP1_SOURCE
XP2_DRAIN FIRST INP SPLIT VSS sg13_lv_nmos w=24u l=9u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; matched to XP1_DRAIN, passes half of Cc's current to FIRST
XM1 MIRROR MIRROR VDD VDD sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; largest 1/f source, PMOS flicker 23 uV um/rtHz (gm/ID tables), sized by area
XM2 FIRST MIRROR VDD VDD sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; matched to XM1

* OUTPUT STAGE
* Above gm/Cc of the split node CE looks inductive to the cell, L = C(FIRST) / (gm6 gm_split), and
* with Cdl this notches the TIA loop and adds 0 dB crossings. XO is drawn at 40/0.42 um, a twentieth
* of the 192/2 um gate, to cut its load on FIRST and so the inductance; shorter still, its output
* conductance costs supply rejection.
XO OUT FIRST VDD VDD sg13_lv_pmos w=40u l=0.42u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u ; w/l 96 matches the mirror current density at 1.2 uA, length as above
XS01 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 42 units, 1.2 uA, gm6 near 30 uS against the 1 nF cell
XS02 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS03 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS04 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS05 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS06 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS07 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS08 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS09 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS10 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS11 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS12 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS13 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS14 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS15 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS16 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS17 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS18 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS19 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS20 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS21 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS22 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS23 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS24 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS25 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS26 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS27 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS28 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS29 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS30 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS31 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS32 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS33 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS34 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS35 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS36 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS37 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS38 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS39 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS40 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS41 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XS42 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit

* SECOND RANGE SINK
* In range 2 CE sinks up to 3 uA for a negative cell current, so RANGE switches in 112 more
* diode units, drawn as fingers of the unit.
XS_RANGE RANGE_SINK IBIAS VSS VSS sg13_lv_nmos w=112u l=16u ng=112 as=21.58p ad=21.28p ps=157.16u pd=154.56u ; 2.8 uA drawn; at slow 3.1 uA, 4.3 uA in all against 3 uA
XS_SWITCH OUT RANGE RANGE_SINK VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; a few mV at 2.8 uA

* COMPENSATION
* Miller procedure (B. Rani and J. K. Dhanoa, "Designing of MOS Transistors in Two Stage OTA with
* Miller Compensation", Section IV) against the cell, corrected for the split node: only half of
* Cc's current reaches FIRST, and above gm/Cc of the split node it stops rising with frequency, so
* the loop gain levels off near 1/n. Cc = gm1/(2 pi f) is therefore doubled and raised until the
* crossover sits at 3.2 to 4.2 kHz, under the 5305 Hz row at every corner.
* Six 8 pF units make Cc = 48 pF, each under the 5625 um2 of MIM.g.
XC1 SPLIT OUT cap_cmim w=73u l=73u ; unit
XC2 SPLIT OUT cap_cmim w=73u l=73u ; unit
XC3 SPLIT OUT cap_cmim w=73u l=73u ; unit
XC4 SPLIT OUT cap_cmim w=73u l=73u ; unit
XC5 SPLIT OUT cap_cmim w=73u l=73u ; unit
XC6 SPLIT OUT cap_cmim w=73u l=73u ; unit

* WIRE LOADS
XWOUT OUT VSS cparasitic c=300f ; CE route and the Cc bottom plates
XWSPLIT SPLIT VSS cparasitic c=30f ; route between the pair's interleaved halves, Cc top plates
XWMIRRORSPLIT MIRROR_SPLIT VSS cparasitic c=30f ; route between the pair's interleaved halves
XWFIRST FIRST VSS cparasitic c=20f ; XO gate
.ends ctrl_ota
