ca_dc: control amplifier quiescent current, offset, output current range and power-down

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
ibias ib vssa 1u
vpd pd 0 0

* unity feedback at the reference level, with a load current drawn from the output
vref vr 0 dc 0.8 ac 1
rref vr inp 1k
xca inp out out ib pd vdda vssa ca
cpad out vssa 10p
iload out vssa 0

* output swing: the feedback is shifted so that the output must sit at 0.8 V - vshift
vdda3 vdda3 0 {vdd}
ibias3 ib3 vssa 1u
xswing inp inns outs ib3 pd vdda3 vssa ca
vshift inns outs 0
cpads outs vssa 10p
iswing outs vssa 0

* power-down: output held at its working level, ib left without current
vdda2 vdda2 0 {vdd}
vpd2 pd2 0 {vdd}
ioff ib2 vssa 0
vhold hold 0 0.6
xoff vr2 hold hold ib2 pd2 vdda2 vssa ca
vr2 vr2 0 0.8

.control
set num_threads=1

* operating point
op
let iq = -i(vdda) * 1e6
let vos = (v(out) - v(inp)) * 1e3
let ipd = -i(vdda2) * 1e9
let iout_off = i(vhold) * 1e12
echo "iq_ua = $&iq"
echo "offset_mv = $&vos"
echo "pd_supply_na = $&ipd"
echo "pd_out_leak_pa = $&iout_off"

* output error over the load current
dc iload -3m 3m 10u
let err = (v(out) - 0.8) * 1e3
meas dc err_source_100ua_mv find err at=100u
meas dc err_sink_100ua_mv find err at=-100u
meas dc err_source_3ma_mv find err at=3m
meas dc sink_knee_a when err=10 cross=1
let sink_limit = -sink_knee_a * 1e6
echo "sink_limit_ua = $&sink_limit"

* swing ends with 100 uA: sinking at 0.3 V, sourcing at 2.5 V
alter vshift dc = 0.5
alter iswing dc = -100u
op
let err_low = (v(outs) - 0.3) * 1e3
echo "swing_0v3_sink_100ua_error_mv = $&err_low"
alter vshift dc = -1.7
alter iswing dc = 100u
op
let err_high = (v(outs) - 2.5) * 1e3
echo "swing_2v5_source_100ua_error_mv = $&err_high"

* input-referred noise in unity feedback
noise v(out) vref dec 10 1 10k
setplot previous
let vn = onoise_spectrum[0] * 1e6
echo "noise_1hz_uv = $&vn"
.endc
.end
