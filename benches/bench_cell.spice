* The cell and the references are bench parts, so they use ideal elements.
.subckt bench_cell CE RE WE
rs CE RE {rs}
cdl RE WE 1n
rct RE WE 1meg
.ends

* REFERENCE THROUGH SOURCE IMPEDANCE
.subckt bench_reference NODE level=0.55
vlevel ideal 0 {level}
rsource ideal NODE 10k
.ends

* The ramped reference rises with the supply, so that a transient from a supply ramp starts from
* an operating point with every node at 0 V.
.subckt bench_reference_ramp NODE level=0.55 rise=20u
vlevel ideal 0 pwl(0 0 {rise} {level})
rsource ideal NODE 10k
.ends
