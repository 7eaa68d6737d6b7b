* maumuxstat bias error: WE1 on the readout at 550 nA, WE2 and WE3 held, converter in reset
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice
.include $ROOT/benches/select_we1.spice

vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xlevels vref vwe 0 levels
iibias vdda ibias 1u

xcell we1 we2 we3 re ce dl1 dl2 dl3 0 electrodes rw1=1meg rw2=1meg rw3=1meg cdl_ce=12u
xch we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vdda 0 vddd channel
xctl sel1 sel2 sel3 hold1 hold2 hold3 park on run sink 0 select_we1

.control
set num_threads=1
set numdgt=10
op

* bias is V(WE) - V(RE) - (vwe - vref), at the worst of the three pads
let b1 = v(we1) - v(re)
let b2 = v(we2) - v(re)
let b3 = v(we3) - v(re)
print b1 b2 b3 > bias.dat
.endc
.end
