20 mV step into a 100 kOhm, 1 nF and 1 MOhm cell, written as the step bench writes it
vset setpoint 0 pwl(0 0 0.5m 0 0.501m 0.02)
vprobe setpoint cell 0
rs cell node 100k
cdl node 0 1n
rct node 0 1meg

.control
let stop = 3m
tran 5u $&stop 0 5u
let stop_time = time*0 + stop
let icell = i(vprobe)
let setpoint = v(setpoint)
set wr_singlescale
set wr_vecnames
wrdata rc_step.txt setpoint icell stop_time
.endc
.end
