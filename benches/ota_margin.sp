* maumuxstat regulator output margin at the lowest cell current, 110 MOhm on every pad
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice
.include $ROOT/benches/select_we1.spice

vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xlevels vref vwe 0 levels
iibias vdda ibias 1u

xcell we1 we2 we3 re ce dl1 dl2 dl3 0 electrodes rw1=110meg rw2=110meg rw3=110meg cdl_ce=12u
xch we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vdda 0 vddd channel
xctl sel1 sel2 sel3 hold1 hold2 hold3 park on run sink 0 select_we1

.control
set num_threads=1
set numdgt=10
op
let supply = v(vdda)
let gate_readout = v(xch.xcore.xreadout.gate)
let gate_hold = v(xch.xcore.gate_hd)
print supply gate_readout gate_hold > ota_margin.dat
.endc
.end
