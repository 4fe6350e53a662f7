.subckt bias VDD VSS IREF IB_CTRL IB_TIA

* REFERENCE
* The cascode gate is the bottom of a stacked diode pair, so the mirror devices of the
* reference and of both outputs see the same source-drain voltage at every corner.
* Each device is two units, so that the three can share one centroid in a row.
xreference1 gate gate VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 8/8 um in all, 64 um2 for about 1 % current sigma, 0.41 V at the slow corner
xreference2 gate gate VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; second unit
xreference_cascode1 IREF IREF gate VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; short cascode, same current density as the output cascodes
xreference_cascode2 IREF IREF gate VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; second unit

* OUTPUTS
xcontrol1 control_source gate VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of xreference1
xcontrol2 control_source gate VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of xreference2
xcontrol_cascode1 IB_CTRL IREF control_source VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of xreference_cascode1, 0.4 V across it at the slow corner
xcontrol_cascode2 IB_CTRL IREF control_source VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of xreference_cascode2
xtia1 tia_source gate VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of xreference1
xtia2 tia_source gate VDD VDD sg13_lv_pmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of xreference2
xtia_cascode1 IB_TIA IREF tia_source VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of xreference_cascode1
xtia_cascode2 IB_TIA IREF tia_source VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copy of xreference_cascode2
.ends bias
