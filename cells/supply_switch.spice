.subckt supply_switch VDD SLEEP VDDA

* HEADER
* SLEEP drives the gate directly, so the header is off whenever SLEEP is high, whatever HOLD is.
xheader VDDA SLEEP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u ; 0.5 um long, since at minimum length it leaked 18 nA off at fast; under 1 kOhm at slow, under 3 mV at 3.3 uA
.ends supply_switch
