* The cell and the references are bench parts, so they use ideal elements.
.subckt bench_cell CE RE WE
rs CE RE {rs}
cdl RE WE 1n
rct RE WE 1meg
.ends

* CELL ON THE PATCH
* The electrolyte couples to the body and the patch ground, so a held cell sees its common mode
* move. The hold and sleep benches use this cell, so that such a move shows as potential.
.subckt bench_cell_grounded CE RE WE
xcell CE RE WE bench_cell
cground RE 0 100p
.ends

* REFERENCE THROUGH SOURCE IMPEDANCE
* With ramp=1 the reference rises with the supply, so that a transient from a supply ramp starts
* from an operating point with every node at 0 V; the dc value serves .op, .ac, .dc and .noise.
.subckt bench_reference NODE level=0.55 ramp=0 rise=20u
vlevel ideal 0 dc {level} pwl(0 {level*(1-ramp)} {rise} {level})
rsource ideal NODE 10k
.ends

* REFERENCE CURRENT
* The sink needs a few tens of mV across it, as the output of a mirror does, so that IREF stays
* near VSS while the supply is down instead of being driven far below it.
.subckt bench_current_sink NODE level=100n
bsink NODE 0 i={level}*(1-exp(-max(v(NODE),0)/10m))
.ends
