.subckt ctrl_ota VDD VSS INP INN OUT IBIAS RANGE

* Every device is drawn in single fingers, each with both strips of its own; the junction areas
* are those of the drawing.

* LOCAL BIAS
* Every NMOS current source is a repeated instance of the diode's unit, so that each copy
* draws its own mismatch and sits at the diode's current density at every corner.
xdiode1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; unit w/l 1/16 keeps the diode at 0.14 V or more at the fast corner
xdiode2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
xdiode3 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit
xdiode4 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; diode unit

* INPUT STAGE
xtail tail IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit, 25 nA, kept for the pair's noise; Cc is sized to it instead
* Each pair device is split in two halves on one gate, so that Cc returns to the middle node of the
* output side, which does not follow VDD as first does (indirect compensation).
xinn_lower middle_mirror INN tail VSS sg13_lv_nmos w=24u l=9u ng=2 as=8.16p ad=8.16p ps=49.36u pd=49.36u ; 24/18 um in all at 0.5 nA/um, gm/ID 32 /V (gm/ID tables), three times the area of a 24/6 um pair for offset and 1/f
xinn_upper mirror INN middle_mirror VSS sg13_lv_nmos w=24u l=9u ng=2 as=8.16p ad=8.16p ps=49.36u pd=49.36u ; upper half long, so that its gain holds the middle node still while first follows VDD
xinp_lower middle INP tail VSS sg13_lv_nmos w=24u l=9u ng=2 as=8.16p ad=8.16p ps=49.36u pd=49.36u ; matched to xinn_lower
xinp_upper first INP middle VSS sg13_lv_nmos w=24u l=9u ng=2 as=8.16p ad=8.16p ps=49.36u pd=49.36u ; matched to xinn_upper, passes half of Cc's current to first

* MIRROR
xload_diode mirror mirror VDD VDD sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u ; largest 1/f source, PMOS flicker 23 uV um/rtHz (gm/ID tables), sized by area
xload first mirror VDD VDD sg13_lv_pmos w=16u l=16u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u ; matched to xload_diode

* OUTPUT STAGE
* Above gm/Cc of the middle node CE looks inductive to the cell, L = C(first) / (gm6 gm_middle), and
* with Cdl this notches the TIA loop and adds 0 dB crossings. xdrive is drawn at 40/0.42 um, a twentieth
* of the 192/2 um gate, to cut its load on first and so the inductance; shorter still, its output
* conductance costs supply rejection.
xdrive OUT first VDD VDD sg13_lv_pmos w=40u l=0.42u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u ; w/l 96 matches the mirror current density at 1.2 uA, length as above
* 42 diode units, 1.2 uA, gm6 near 30 uS against the 1 nF cell
xsink1 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink2 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink3 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink4 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink5 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink6 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink7 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink8 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink9 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink10 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink11 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink12 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink13 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink14 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink15 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink16 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink17 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink18 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink19 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink20 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink21 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink22 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink23 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink24 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink25 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink26 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink27 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink28 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink29 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink30 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink31 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink32 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink33 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink34 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink35 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink36 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink37 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink38 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink39 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink40 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink41 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsink42 OUT IBIAS VSS VSS sg13_lv_nmos w=1u l=16u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SECOND RANGE SINK
* In range 2 CE sinks up to 3 uA for a negative cell current, so RANGE switches in 112 more
* diode units, drawn as fingers of the unit.
xsink_range range_sink IBIAS VSS VSS sg13_lv_nmos w=112u l=16u ng=112 as=38.08p ad=38.08p ps=300.16u pd=300.16u ; 2.8 uA drawn; at slow 3.1 uA, 4.3 uA in all against 3 uA
xsink_switch OUT RANGE range_sink VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=10.72u pd=10.72u ; a few mV at 2.8 uA

* COMPENSATION
* Miller procedure (B. Rani and J. K. Dhanoa, "Designing of MOS Transistors in Two Stage OTA with
* Miller Compensation", Section IV) against the cell, corrected for the middle node: only half of
* Cc's current reaches first, and above gm/Cc of the middle node it stops rising with frequency, so
* the loop gain levels off near 1/n. Cc = gm1/(2 pi f) is therefore doubled and raised until the
* crossover sits at 3.2 to 4.2 kHz, under the 5305 Hz row at every corner.
* Six 8 pF units make Cc = 48 pF, each under the 5625 um2 of MIM.g.
xcompensation1 middle OUT cap_cmim w=73u l=73u ; unit
xcompensation2 middle OUT cap_cmim w=73u l=73u ; unit
xcompensation3 middle OUT cap_cmim w=73u l=73u ; unit
xcompensation4 middle OUT cap_cmim w=73u l=73u ; unit
xcompensation5 middle OUT cap_cmim w=73u l=73u ; unit
xcompensation6 middle OUT cap_cmim w=73u l=73u ; unit

.ends ctrl_ota
