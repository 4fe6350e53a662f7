.subckt supply_switch VDD SLEEP VDDA

* HEADER
* SLEEP drives the gate directly, so the header is off whenever SLEEP is high, whatever HOLD is.
xheader VDDA SLEEP VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 265 Ohm at slow, under 1 mV at 3.3 uA; 0.4 nA off at typical against 5 nA
.ends supply_switch
