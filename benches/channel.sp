* maumuxstat channel: sequencer selects WE1, WE2, WE3 in turn
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice
.include $ROOT/benches/sequencer.spice

.param rw1=1meg rw2=2meg rw3=10meg

* supplies and levels
vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xlevels vref vwe 0 levels
iibias vdda ibias 1u

xcell we1 we2 we3 re ce dl1 dl2 dl3 0 electrodes rw1={rw1} rw2={rw2} rw3={rw3} cdl_ce=12u

xch we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vdda 0 vddd channel

* logic inputs: clk 1 MHz, gate 2^3 periods, no settle for WE1, which starts settled,
* then 40 x 64 cycles for WE2 and 128 x 64 for WE3
* An arriving electrode steps by the two regulators' offset difference, which reaches
* 0.14 mV at ff even at the nominal sample, and its double layer settles with the
* readout loop, about 0.35 ms at 275 nA and 1.7 ms at 55 nA (ff).
vclock_rate rate 0 1
aclock rate clk clock
.model clock d_osc(cntl_array=[0 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=180
+ rise_delay=1n fall_delay=1n)
* rst_n rises and falls again before it is released. A reset held from time zero gives
* the flops clocked by the converter no edge, since d_cosim passes Icarus changes only,
* and the Gray counter would stay unknown.
vrst rst_s 0 pwl(0 0 1.5u 0 1.501u {vddd} 3.5u {vddd} 3.501u 0 5.5u 0 5.501u {vddd})
rrst rst_s rst_n 50
vchan1 chan1_s 0 pwl(0 0 2800u 0 2800.001u {vddd})
rchan1 chan1_s chan1 50
vchan0 chan0_s 0 pwl(0 0 100u 0 100.001u {vddd} 2800u {vddd} 2800.001u 0)
rchan0 chan0_s chan0 50
vsettle3 settle3_s 0 pwl(0 0 90u 0 90.001u {vddd} 2790u {vddd} 2790.001u 0)
rsettle3 settle3_s settle3 50
vsettle5 settle5_s 0 pwl(0 0 90u 0 90.001u {vddd} 2790u {vddd} 2790.001u 0)
rsettle5 settle5_s settle5 50
vsettle7 settle7_s 0 pwl(0 0 2790u 0 2790.001u {vddd})
rsettle7 settle7_s settle7 50
vlow low 0 0
vhigh high 0 {vddd}

* the operating point reads WE1 with the converter in reset; the sequencer takes over
* at 30 us, once it has woken the channel into the same state
xseq clk rst_n low chan1 chan0 low
+ low low high high settle7 low settle5 low settle3 low low low low low fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink valid 0 sequencer_cosim start=1 handover=30u

.tran 20n 11500u 0 1u

.control
set num_threads=1
save v(fout) v(we1) v(we2) v(we3) v(dl1) v(dl2) v(dl3) v(xch.hbus) v(vwe)
run

* converter frequency over four, four and three periods from the release of reset
meas tran fa1 when v(fout)=0.6 rise=1 td=40u
meas tran fb1 when v(fout)=0.6 rise=5 td=40u
meas tran fa2 when v(fout)=0.6 rise=1 td=2670u
meas tran fb2 when v(fout)=0.6 rise=5 td=2670u
meas tran fa3 when v(fout)=0.6 rise=1 td=11005u
meas tran fb3 when v(fout)=0.6 rise=4 td=11005u

* cell currents from the working resistors over the same windows
let cell1 = v(we1) - v(dl1)
meas tran vw1 avg cell1 from=$&fa1 to=$&fb1
let cell2 = v(we2) - v(dl2)
meas tran vw2 avg cell2 from=$&fa2 to=$&fb2
let cell3 = v(we3) - v(dl3)
meas tran vw3 avg cell3 from=$&fa3 to=$&fb3

* hold bus around each channel change
meas tran hold_before1 avg v(xch.hbus) from=80u to=99u
meas tran hold_max1 max v(xch.hbus) from=100u to=180u
meas tran hold_min1 min v(xch.hbus) from=100u to=180u
meas tran hold_before2 avg v(xch.hbus) from=2780u to=2799u
meas tran hold_max2 max v(xch.hbus) from=2800u to=2880u
meas tran hold_min2 min v(xch.hbus) from=2800u to=2880u

set numdgt=10
print fa1 fb1 fa2 fb2 fa3 fb3 vw1 vw2 vw3 > channel.dat
print hold_before1 hold_max1 hold_min1 hold_before2 hold_max2 hold_min2 >> channel.dat
.endc
.end
