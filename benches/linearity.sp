* maumuxstat linearity: converter frequency at one cell current on WE1
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice
.include $ROOT/benches/select_we1.spice

* one test current a run: 1, 2, 10 or 100 MOhm, and a stop time for five periods
.param rwork=1meg stop=60u

* the settling transient switches the supplies on at t = 0, with the converter in reset
.param settling=0
vdda vdda 0 pwl(0 {settling ? 0 : vdd} 20u {vdd})
vvddd vddd 0 pwl(0 {settling ? 0 : vddd} 20u {vddd})
xlevels vref vwe 0 levels
iibias vdda ibias 1u

xcell we1 we2 we3 re ce dl1 dl2 dl3 0 electrodes rw1={rwork} rw2=1meg rw3=1meg cdl_ce=12u
.ic v(we1)=1.35 v(we2)=1.35 v(we3)=1.35 v(dl1)=0.8 v(dl2)=0.8 v(dl3)=0.8
+ v(re)=0.8 v(ce)=0.69 v(xcell.sol)=0.8 v(xcell.dlc)=0.8 v(xcell.dlr)=0.8
xch we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vdda 0 vddd channel
xctl sel1 sel2 sel3 hold1 hold2 hold3 park on run sink 0 select_we1 run_at={settling ? 1 : 10u}

* the working resistance in MOhm, as a number for the control block
vresistance resistance 0 {rwork/1meg}

.tran 20n {stop}

.control
set num_threads=1
save v(fout) v(we1) v(dl1) v(resistance)
run

* two periods from the second converter edge, whose ramp starts from a full reset
meas tran first when v(fout)=0.6 rise=2
meas tran last when v(fout)=0.6 rise=4
let cell = v(we1) - v(dl1)
meas tran vcell avg cell from=$&first to=$&last
let frequency = 2/(last - first)
let current = vcell/(v(resistance)[0]*1e6)
echo "$&current $&frequency" >> linearity.dat
.endc
.end
