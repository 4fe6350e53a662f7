bias mirror ratios
.include cells/tubcell.spice
.include benches/bench_cell.spice
.param rs=10k range=0

* SUPPLY AND REFERENCES
vdd VDD 0 pwl(0 0 10u {vdd})
vreference IREF IREF_SINK 0
xiref IREF_SINK bench_current_sink
xwe VWE bench_reference level=0.55 ramp=1 rise=10u
xset VSET bench_reference level=0.55 ramp=1 rise=10u

* CONTROL PINS
rhold HOLD 0 1k
rsleep SLEEP 0 1k
vrange RANGE_LEVEL 0 {range*vdd}
rrange RANGE_LEVEL RANGE 1k

* CIRCUIT
* The top level is opened so that every block draws its supply, bias feed and output
* current through its own 0 V ammeter.
xsupply VDD SLEEP VDDA supply_switch
xswitch VDD 0 HOLD SLEEP VSET VWE RE WE CE CONTROL_OUT SENSE PLUS cell_switch
vsupply_bias VDDA VDD_BIAS 0
vsupply_control VDDA VDD_CONTROL 0
vsupply_tia VDDA VDD_TIA 0
xbias VDD_BIAS 0 IREF BIAS_CONTROL BIAS_TIA bias
vfeed_control BIAS_CONTROL FEED_CONTROL 0
vfeed_tia BIAS_TIA FEED_TIA 0
xcontrol VDD_CONTROL 0 PLUS SENSE DRIVE FEED_CONTROL RANGE ctrl_ota
vout_control DRIVE CONTROL_OUT 0
xtia VDD_TIA 0 VWE WE WE OUT FEED_TIA RANGE tia_core
xcell CE RE CELL_WE bench_cell
vprobe CELL_WE WE 0
cload OUT 0 5p

* TIA WITH ITS OUTPUT STAGE OFF
* A second tia_core, fed a copy of the first one's bias feed, has INN 0.3 V above INP, so its
* first stage pulls the drive's gate to VDD. Its supply pin then carries the tail alone, and its
* output pin, held at VWE with SUM, carries the sink alone. Only pin currents are read, because
* the devices inside an extracted tia_core are renumbered. The drive still leaks at Vsg = 0
* (3 nA at the fast corner in a schematic run), which adds under 1 % to the tail and takes as
* much from the sink.
fcopy 0 FEED_OFF vfeed_tia 1
vfeed_off FEED_OFF FEED_OFF_PIN 0
vsupply_off VDDA VDD_OFF 0
xinp_off INP_OFF bench_reference level=0.25 ramp=1 rise=10u
xinn_off INN_OFF bench_reference level=0.55 ramp=1 rise=10u
vout_off OUT_OFF_PIN 0 pwl(0 0 10u 0.55)
xtia_off VDD_OFF 0 INP_OFF INN_OFF OUT_OFF_PIN OUT_OFF_PIN FEED_OFF_PIN RANGE tia_core

* CONTROL OTA TAIL
* A second ctrl_ota, fed a copy of the first one's bias feed, has its output pin held at VDDA, so
* that its drive has no voltage across it and its supply pin carries the tail alone. With its output
* at 0.55 V the drive leaked about 6 nA at Vsg = 0 at the fast corner, a fifth of the 28 nA tail.
fcopy_control 0 FEED_CONTROL_OFF vfeed_control 1
vfeed_control_off FEED_CONTROL_OFF FEED_CONTROL_OFF_PIN 0
vsupply_control_off VDDA VDD_CONTROL_OFF 0
vout_control_off VDDA OUT_CONTROL_OFF_PIN 0
xcontrol_off VDD_CONTROL_OFF 0 INP_OFF INN_OFF OUT_CONTROL_OFF_PIN FEED_CONTROL_OFF_PIN RANGE ctrl_ota

.save i(vreference) i(vsupply_bias) i(vsupply_control) i(vsupply_tia) i(vfeed_control) i(vfeed_tia) i(vout_control)
.save i(vfeed_off) i(vsupply_off) i(vout_off)
.save i(vfeed_control_off) i(vsupply_control_off)

.control
* Average after 1 ms because ctrl_ota slews for up to 0.7 ms after the supply ramp.
tran 0.5u 1.2m
meas tran reference avg i(vreference) from=1m to=1.2m
meas tran feed_control avg i(vfeed_control) from=1m to=1.2m
meas tran feed_tia avg i(vfeed_tia) from=1m to=1.2m
meas tran supply_control avg i(vsupply_control) from=1m to=1.2m
meas tran out_control avg i(vout_control) from=1m to=1.2m
meas tran feed_control_off avg i(vfeed_control_off) from=1m to=1.2m
meas tran tail_control avg i(vsupply_control_off) from=1m to=1.2m
meas tran supply_tia avg i(vsupply_tia) from=1m to=1.2m
meas tran feed_off avg i(vfeed_off) from=1m to=1.2m
meas tran tail_tia avg i(vsupply_off) from=1m to=1.2m
let sink_off = -i(vout_off)
meas tran sink_tia avg sink_off from=1m to=1.2m

* DRAWN RATIOS
* The ctrl_ota tail is one unit and its sink 42 units, against a diode of four units; the TIA's
* tail is three units and its sink 13, against a diode of one. The control OTA's sink current is
* what it draws from VDD less its tail and less the current that it sends into CE.
let bias_control_ratio = feed_control/reference
let bias_tia_ratio = feed_tia/reference
let control_tail_ratio = tail_control/feed_control_off/(1/4)
let control_output_ratio = (supply_control - tail_control - out_control)/feed_control/(42/4)
let tia_tail_ratio = tail_tia/feed_off/3
let tia_output_ratio = sink_tia/feed_off/13

* Check of the second tia_core's state: at I_WE = 0 the first one draws its tail and its sink.
let tia_supply_error = 100*(supply_tia - tail_tia - sink_tia)/supply_tia

compose ratios values $&bias_control_ratio $&bias_tia_ratio $&control_tail_ratio $&control_output_ratio $&tia_tail_ratio $&tia_output_ratio
let ratio_error_max = 100*vecmax(abs(ratios - 1))
echo "bias_control_ratio = $&bias_control_ratio"
echo "bias_tia_ratio = $&bias_tia_ratio"
echo "control_tail_ratio = $&control_tail_ratio"
echo "control_output_ratio = $&control_output_ratio"
echo "tia_tail_ratio = $&tia_tail_ratio"
echo "tia_output_ratio = $&tia_output_ratio"
echo "tia_supply_error = $&tia_supply_error"
echo "ratio_error_max = $&ratio_error_max"
.endc
.end
