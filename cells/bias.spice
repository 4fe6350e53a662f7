.subckt bias VDD VSS IREF IB_CTRL IB_TIA

* REFERENCE
* The cascode gate is the bottom of a stacked diode pair, so the mirror devices of the
* reference and of both outputs see the same source-drain voltage at every corner.
XR GATE GATE VDD VDD sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 64 um2 for about 1 % current sigma, 0.41 V at the slow corner
XRC IREF IREF GATE VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; short cascode, same current density as the output cascodes

* OUTPUTS
XCTRL CTRL_SOURCE GATE VDD VDD sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of XR
XCTRLC IB_CTRL IREF CTRL_SOURCE VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of XRC, 0.4 V across it at the slow corner
XTIA TIA_SOURCE GATE VDD VDD sg13_lv_pmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of XR
XTIAC IB_TIA IREF TIA_SOURCE VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; copy of XRC
.ends bias
