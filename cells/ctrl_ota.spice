.subckt ctrl_ota VDD VSS INP INN OUT IBIAS

* LOCAL BIAS
* Every NMOS current source is a repeated instance of the diode's unit, so that each copy
* draws its own mismatch and sits at the diode's current density at every corner.
XD1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit w/l 1/16 keeps the diode at 0.14 V or more at the fast corner
XD2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XD3 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
XD4 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit

* INPUT STAGE
XT TAIL IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit, 25 nA, so gm1 is small enough for a 32 pF Cc
XP1 MIRROR INN TAIL VSS sg13_lv_nmos w=24u l=6u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; 0.5 nA/um, gm/ID 32 /V (gm/ID tables), area for 0.46 mV pair sigma
XP2 FIRST INP TAIL VSS sg13_lv_nmos w=24u l=6u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u ; matched to XP1
XM1 MIRROR MIRROR VDD VDD sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; largest 1/f source, PMOS flicker 23 uV um/rtHz (gm/ID tables), sized by area
XM2 FIRST MIRROR VDD VDD sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; matched to XM1

* OUTPUT STAGE
XO OUT FIRST VDD VDD sg13_lv_pmos w=192u l=2u ng=16 as=40.08p ad=36.48p ps=222.7u pd=198.1u ; w/l 96 matches the mirror current density at 1.2 uA for low systematic offset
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

* COMPENSATION
XC FIRST OUT cap_cmim w=146u l=146u ; 32 pF puts gm1/Cc near 2 kHz

* WIRE LOADS
XWOUT OUT VSS cparasitic c=300f ; CE route and the Cc bottom plate
XWFIRST FIRST VSS cparasitic c=20f ; Cc top plate and the XO gate
.ends ctrl_ota
