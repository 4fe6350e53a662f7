20 mV step into a 100 kOhm, 10 nF and 1 MOhm cell still charging from a 10 mV start
vstart start 0 pwl(0 0 1u 0.01)
vset drive start pwl(0 0 1.5m 0 1.501m 0.02)
vprobe drive cell 0
rs cell node 100k
cdl node 0 10n
rct node 0 1meg

.control
let stop = 2m
tran 2u $&stop 0 2u
let stop_time = time*0 + stop
let icell = i(vprobe)
let setpoint = v(drive) - v(start)
set wr_singlescale
set wr_vecnames
wrdata rc_prestep.txt setpoint icell stop_time
.endc
.end
