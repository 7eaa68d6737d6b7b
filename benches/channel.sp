* maumuxstat channel: sequencer selects WE1, WE2, WE3 in turn
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice
.include $ROOT/benches/sequencer.spice

.param rw1=1meg rw2=2meg rw3=10meg

* supplies and levels
* supplies switch on at t = 0 with the double layers charged, as after a long power-down
vdda vdda 0 pwl(0 0 2u {vdd})
vvddd vddd 0 pwl(0 0 2u {vddd})
xlevels vref vwe 0 levels
iibias vdda ibias 1u

* cell, started from the operating point with WE1 on the readout
xcell we1 we2 we3 re ce dl1 dl2 dl3 0 electrodes rw1={rw1} rw2={rw2} rw3={rw3} cdl_ce=12u

xch we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vdda 0 vddd channel

* logic inputs: clk 1 MHz, settle 16 x 64 cycles, gate 2^3 periods
* The double layers recharge through 190 Ohm after wake and after each change, with
* a time constant of 0.2 to 0.3 ms, so every reading waits 1 ms.
vclk clk_s 0 pulse(0 {vddd} 0.5u 1n 1n 0.499u 1u)
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 2u 0 2.001u {vddd})
rrst rst_s rst_n 50
vchan1 chan1_s 0 pwl(0 0 2250u 0 2250.001u {vddd})
rchan1 chan1_s chan1 50
vchan0 chan0_s 0 pwl(0 0 1110u 0 1110.001u {vddd} 2250u {vddd} 2250.001u 0)
rchan0 chan0_s chan0 50
vlow low 0 0
vhigh high 0 {vddd}

xseq clk rst_n low chan1 chan0 low
+ low low high high low low low high low low low low low low fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink 0 sequencer_cosim

.tran 20n 3750u uic

.control
set num_threads=1
save v(fout) v(we1) v(we2) v(we3) v(dl1) v(dl2) v(dl3) v(xch.hbus) v(vwe)
run

* converter frequency over four, four and three periods in each channel's window
meas tran fa1 when v(fout)=0.6 rise=1 td=1060u
meas tran fb1 when v(fout)=0.6 rise=5 td=1060u
meas tran fa2 when v(fout)=0.6 rise=1 td=2160u
meas tran fb2 when v(fout)=0.6 rise=5 td=2160u
meas tran fa3 when v(fout)=0.6 rise=1 td=3300u
meas tran fb3 when v(fout)=0.6 rise=4 td=3300u

* cell currents from the working resistors over the same windows
let cell1 = v(we1) - v(dl1)
meas tran vw1 avg cell1 from=$&fa1 to=$&fb1
let cell2 = v(we2) - v(dl2)
meas tran vw2 avg cell2 from=$&fa2 to=$&fb2
let cell3 = v(we3) - v(dl3)
meas tran vw3 avg cell3 from=$&fa3 to=$&fb3

* hold bus around each channel change
meas tran hold_before1 avg v(xch.hbus) from=1090u to=1109u
meas tran hold_max1 max v(xch.hbus) from=1110u to=1190u
meas tran hold_min1 min v(xch.hbus) from=1110u to=1190u
meas tran hold_before2 avg v(xch.hbus) from=2230u to=2249u
meas tran hold_max2 max v(xch.hbus) from=2250u to=2330u
meas tran hold_min2 min v(xch.hbus) from=2250u to=2330u

set numdgt=10
print fa1 fb1 fa2 fb2 fa3 fb3 vw1 vw2 vw3 > channel.dat
print hold_before1 hold_max1 hold_min1 hold_before2 hold_max2 hold_min2 >> channel.dat
.endc
.end
