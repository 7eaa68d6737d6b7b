* maumuxstat wake: active, 10 ms of power-down, wake, all electrodes at 1 MOhm
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice
.include $ROOT/benches/sequencer.spice

vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xlevels vref vwe 0 levels

* the bias generator stops while the channel is down
iibias vdda ibias pwl(0 1u 305u 1u 306u 0 10.3m 0 10.301m 1u)

xcell we1 we2 we3 re ce dl1 dl2 dl3 0 electrodes rw1=1meg rw2=1meg rw3=1meg cdl_ce=12u

xch we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vdda 0 vddd channel

* logic inputs: clk 1 MHz, WE1 selected, settle 2 x 64 cycles, one converter period a
* result, power-down from 300 us to 10.305 ms
vclock_rate rate 0 1
aclock rate clk_free clock
.model clock d_osc(cntl_array=[0 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n)

* The sequencer is clocked only while it has work: up to its power-down, and from 10 us
* before wake until it has counted. Its flops hold their state in between, where a
* running clock would move no output either, so the solver can take 10 us steps through
* the power-down and the recharge. The gate opens and closes in the low half of a cycle.
vclock_on clock_on 0 pwl(0 1 312.75u 1 312.751u 0 10294.75u 0 10294.751u 1
+ 10470.75u 1 10470.751u 0)
aclock_on [clock_on] [d_clock_on] clock_on_bridge
.model clock_on_bridge adc_bridge(in_low=0.5 in_high=0.5)
aclock_gate [clk_free d_clock_on] clk clock_gate
.model clock_gate d_and(rise_delay=1p fall_delay=1p)

* Where the clock runs, breakpoints every 1 us keep each step within one Verilog tick,
* since the Icarus shim cannot go back further when ngspice rejects a step. They go on to
* 400 us after wake, so that the bias settle is read on the same grid as with a 1 us step
* wherever it comes earlier. A settle later than that is read on 10 us steps, which damp
* any ring still left. They sit half a cycle from the rising clock edges. The shim lets Icarus run
* only in whole ticks, so an edge just after a time point on the whole microsecond is not
* acted on until the next tick, and every output would come a cycle late.
vgrid_active grid_active 0 pulse(0 1 0.5u 1u 1u 1u 4u 79)
vgrid_wake grid_wake 0 pulse(0 1 10294.5u 1u 1u 1u 4u 103)

* rst_n rises and falls again before it is released. A reset held from time zero gives
* the flops clocked by the converter no edge, since d_cosim passes Icarus changes only,
* and the Gray counter would stay unknown.
vrst rst_s 0 pwl(0 0 1.5u 0 1.501u {vddd} 3.5u {vddd} 3.501u 0 5.5u 0 5.501u {vddd})
rrst rst_s rst_n 50
vpd pd_s 0 pwl(0 0 300u 0 300.001u {vddd} 10.305m {vddd} 10.305001m 0)
rpd pd_s pd_req 50
vlow low 0 0
vhigh high 0 {vddd}

* The operating point reads WE1 with the converter in reset, and the sequencer takes
* over at 30 us, once it has woken the channel into the same state. With a gate of one
* period, valid rises on the first converter period that the Gray counter has passed
* through its synchroniser. The converter is stopped 156 us after wake, a few cycles
* after valid rises, since it takes no part in the bias recovery and the recharge that
* the rest of the run watches. At the wake recharge it runs near 3 MHz, and every period
* costs about 500 steps.
xseq clk rst_n pd_req low low low
+ low low low low low low low low low low high low low low fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink valid 0 sequencer_cosim start=1
+ handover=30u run_until=10.461m

* The run goes on 3 ms after wake, since WE1's recharge takes about 2.4 ms to fall below
* 0.1 % of its reading.
.tran 20n 13.3m 0 10u

.control
set num_threads=1
set numdgt=10
save v(valid) v(we1) v(we2) v(we3) v(re) i(vdda) @c.xcell.cdl1[i] @r.xcell.rw1[i]
run

let wake_at = 10.305e-3
meas tran count_at when v(valid)=0.6 rise=1 td=10.305m
meas tran active avg i(vdda) from=170u to=290u
meas tran down avg i(vdda) from=9.3m to=10.3m
let active_a = -active
let pd_a = -down

* bias settles when it stays within 1 mV of its value 2 ms after wake
foreach pad 1 2 3
  let bias{$pad} = v(we{$pad}) - v(re)
  meas tran final{$pad} avg bias{$pad} from=12.38m to=12.4m
  let error{$pad} = abs(v(we{$pad}) - v(re) - final{$pad})
  meas tran peak{$pad} max error{$pad} from=10.305m to=12.4m
  let peak = peak{$pad}
  if peak > 1e-3
    meas tran settle{$pad} when error{$pad}=1e-3 cross=last to=12.4m
  else
    let settle{$pad} = wake_at
  end
end

* WE1's double-layer recharge against its reading, the current in rw1 at the end of the run
let cell = @r.xcell.rw1[i]
meas tran reading avg cell from=13.28m to=13.3m
let ratio = abs(@c.xcell.cdl1[i]) / reading
meas tran ratio_end max ratio from=13.28m to=13.3m
meas tran recharge_1pct when ratio=1e-2 fall=last
meas tran recharge_01pct when ratio=1e-3 fall=last

print wake_at count_at settle1 settle2 settle3 active_a pd_a > wake.dat
print reading ratio_end recharge_1pct recharge_01pct >> wake.dat
set wr_singlescale
set wr_vecnames
wrdata wake_trace.dat bias1 bias2 bias3 v(valid)
.endc
.end
