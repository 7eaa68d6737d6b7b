we_reg open-loop gain, swing, quiescent current and sink
vsup vdda 0 {vdd}
vps psrc 0 {vdd}
vph hsrc 0 {vdd}

* bias, levels and control
iib ib 0 1u
vset setin 0 1.35
rset setin set 1k
vsel sel 0 0
bpd pdin 0 v=v(vdda)*v(sel)
rpd pdin pd 1k
vsk skin 0 {vdd}
rsk skin sink 1k

* DC servo holds gate at tgt through a 1 GH choke, so sense sees only the AC source
vtop top 0 0
vlow low 0 1.65
btgt tgt 0 v=v(top)*v(vdda) + v(low)
bservo servo 0 v=1.35 - 0.1*(v(gate) - v(tgt))
lservo servo sense 1e9
vac acin 0 dc 0 ac 1
cac acin sense 1

* gate forced only for the sink threshold sweep
vforce gforce 0 0
rforce gforce gate 1e15

* loads: readout pass and hold pass on the same gate, force bus held; the sink's
* detector reads the hold pass's replica, the readout replica's current is dropped
xpass gate psrc pdrn psrc rdet pass_read
vrdet rdet 0 0
vpdrn pdrn 0 1.35
xhold gate hsrc hdrn det pass_hold
vhdrn hdrn 0 1.35
vout out 0 1.35

xdut set sense gate out sink det ib pd vdda 0 we_reg

.control
set num_threads=1
save all

* gain at mid rail, at the swing limits and at the hold pass cut-off
op
let iq = -1e6 * i(vsup)
let offmv = 1000 * (v(sense) - 1.35)
let ileak = -1e12 * i(vout)
echo "quiescent_ua = $&iq"
echo "offset_mv = $&offmv"
echo "sink_off_pa = $&ileak"
ac dec 5 0.01 0.1
let gdb = db(v(gate)[0] / v(sense)[0])
echo "dc_gain_db = $&gdb"

alter vlow dc=0.3
op
let offmv = 1000 * (v(sense) - 1.35)
echo "offset_at_0v3_mv = $&offmv"
ac dec 5 0.01 0.1
let gdb = db(v(gate)[0] / v(sense)[0])
echo "gain_at_0v3_db = $&gdb"

alter vlow dc=-0.3
alter vtop dc=1
op
let offmv = 1000 * (v(sense) - 1.35)
echo "offset_at_top_mv = $&offmv"
ac dec 5 0.01 0.1
let gdb = db(v(gate)[0] / v(sense)[0])
echo "gain_at_top_db = $&gdb"

alter vlow dc=-0.5
op
let offmv = 1000 * (v(sense) - 1.35)
echo "offset_at_vdda_less_0v5_mv = $&offmv"
ac dec 5 0.01 0.1
let gdb = db(v(gate)[0] / v(sense)[0])
echo "gain_at_vdda_less_0v5_db = $&gdb"

* sink threshold against the hold pass, gate forced
alter rforce 1
dc vforce 1.5 3.6 1m
let isink = -i(vout)
let ihold = i(vhdrn)
let vtopg = v(vdda) - v(gate)
meas dc m_sink_on find vtopg when isink=10e-9 cross=1
meas dc m_hold_at_sink find ihold when isink=10e-9 cross=1
meas dc m_hold_11n find vtopg when ihold=11e-9 cross=1
meas dc m_sink_max max isink
let hold_na = 1e9 * m_hold_at_sink
let smax = 1e6 * m_sink_max
echo "sink_on_gate_below_vdda_v = $&m_sink_on"
echo "hold_at_sink_on_na = $&hold_na"
echo "hold_11n_gate_below_vdda_v = $&m_hold_11n"
echo "sink_max_ua = $&smax"

* power-down, bias removed
alter rforce 1e15
alter vtop dc=0
alter vlow dc=1.65
alter vsel dc=1
alter iib dc=0
op
let ipd = -1e9 * i(vsup)
let gpd = v(vdda) - v(gate)
echo "pd_current_na = $&ipd"
echo "pd_gate_below_vdda_v = $&gpd"
.endc
.end
