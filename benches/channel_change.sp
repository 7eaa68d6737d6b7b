* maumuxstat channel change: WE1 at 100 MOhm hands over to WE2, whose double layer the readout recharges
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice
.include $ROOT/benches/sequencer.spice

* arriving electrode: 100 MOhm for 5.5 nA, 10 MOhm for 55 nA, 2 MOhm for 275 nA
.param rw=100meg tstop=12.1m
.param change=100u step=0
* WE2 floats from its hold switch opening, 2 us after the request, until its force
* switch closes 1 us later
.param arrive={change + 2.4u}
.csparam rw={rw}
.csparam tstop={tstop}
.csparam change={change}
.csparam hold_threshold={vddd / 2}

vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xlevels vref vwe 0 levels
iibias vdda ibias 1u

xcell we1 we2 we3 re ce dl1 dl2 dl3 0 electrodes rw1=100meg rw2={rw} rw3=100meg cdl_ce=12u
+ step2={step} step2_at={arrive}

xch we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vdda 0 vddd channel

* logic inputs: clk 1 MHz, WE2 requested at "change", settle at its longest (255 x 64
* cycles), so the readout's sink stays enabled through the whole run as it does through
* a programmed settle time
vclock_rate rate 0 1
aclock rate clk clock
.model clock d_osc(cntl_array=[0 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n)
* rst_n rises and falls again before it is released. A reset held from time zero gives
* the flops clocked by the converter no edge, since d_cosim passes Icarus changes only,
* and the Gray counter would stay unknown.
vrst rst_s 0 pwl(0 0 1.5u 0 1.501u {vddd} 3.5u {vddd} 3.501u 0 5.5u 0 5.501u {vddd})
rrst rst_s rst_n 50
vchan0 chan0_s 0 pwl(0 0 {change} 0 {change + 1n} {vddd})
rchan0 chan0_s chan0 50
vlow low 0 0
vhigh high 0 {vddd}

* The converter stays in reset, since the reading is taken from the cell itself.
xseq clk rst_n low low chan0 low
+ low low high high high high high high high high high high low low fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink valid 0 sequencer_cosim start=1
+ handover=30u run_until=1u

.tran 20n {tstop} 0 1u

.control
set num_threads=1
set numdgt=10
save v(we2) v(dl2) @c.xcell.cdl2[i]
save v(we1) v(dl1) v(we3) v(dl3) v(re) v(vwe) v(vref) v(hold1)
run

* reading is the faradaic current through rw2, recharge the double layer's own current
let cell = v(we2) - v(dl2)
let reading = cell / rw
let recharge = @c.xcell.cdl2[i]
let ratio = abs(recharge) / reading
let change_at = change
let end_from = tstop - 100u
meas tran cell_before avg cell from=80u to=99u
meas tran cell_final avg cell from=$&end_from to=$&tstop
meas tran ratio_end avg ratio from=$&end_from to=$&tstop
meas tran ratio_peak max ratio from=$&change_at to=$&tstop
let peak = ratio_peak
if peak > 1e-3
  meas tran settled when ratio=1e-3 fall=last
else
  let settled = change_at
end
print change_at cell_before cell_final ratio_end settled > channel_change.dat

* held pads WE1 and WE3
* Each double layer is taken against the set point at the operating point, since meas
* keeps seven digits and the moves are microvolts. The bias error starts 100 ns after
* WE1's hold switch closes, to leave out the edge itself.
meas tran hold1_close when v(hold1)=$&hold_threshold rise=1 td=$&change_at
let bias_from = hold1_close + 100n
let set_point = v(vwe)[0] - v(vref)[0]
let layer1 = v(we1) - v(dl1) - set_point
let layer3 = v(we3) - v(dl3) - set_point
let bias1 = abs(v(we1) - v(re) - v(vwe) + v(vref))
let bias3 = abs(v(we3) - v(re) - v(vwe) + v(vref))
meas tran layer1_before avg layer1 from=80u to=99u
meas tran layer1_max max layer1 from=$&change_at to=$&tstop
meas tran layer1_min min layer1 from=$&change_at to=$&tstop
meas tran layer3_before avg layer3 from=80u to=99u
meas tran layer3_max max layer3 from=$&change_at to=$&tstop
meas tran layer3_min min layer3 from=$&change_at to=$&tstop
meas tran bias1_max max bias1 from=$&bias_from to=$&tstop
meas tran bias3_max max bias3 from=$&bias_from to=$&tstop
print hold1_close layer1_before layer1_max layer1_min bias1_max >> channel_change.dat
print layer3_before layer3_max layer3_min bias3_max >> channel_change.dat

set wr_singlescale
set wr_vecnames
wrdata channel_change_trace.dat recharge reading
.endc
.end
