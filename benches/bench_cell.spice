* The cell and the references are bench parts, so they use ideal elements.
.subckt bench_cell CE RE WE
rs CE RE {rs}
cdl RE WE 1n
rct RE WE 1meg
.ends

* REFERENCE THROUGH SOURCE IMPEDANCE
* With ramp=1 the reference rises with the supply, so that a transient from a supply ramp starts
* from an operating point with every node at 0 V; the dc value serves .op, .ac, .dc and .noise.
.subckt bench_reference NODE level=0.55 ramp=0 rise=20u
vlevel ideal 0 dc {level} pwl(0 {level*(1-ramp)} {rise} {level})
rsource ideal NODE 10k
.ends
