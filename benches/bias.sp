* maumuxstat bias error: WE1 on the readout at 550 nA, WE2 and WE3 held, converter in reset
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice
.include $ROOT/benches/select_we1.spice

* the settling transient switches the supplies on at t = 0, with the converter in reset
.param settling=0

* the operating point converges from its nodesets only at the tighter tolerance
.option reltol=1e-4
vdda vdda 0 pwl(0 {settling ? 0 : vdd} 20u {vdd})
vvddd vddd 0 pwl(0 {settling ? 0 : vddd} 20u {vddd})
xlevels vref vwe 0 levels
iibias vdda ibias 1u

xcell we1 we2 we3 re ce dl1 dl2 dl3 0 electrodes rw1=1meg rw2=1meg rw3=1meg cdl_ce=12u
.ic v(we1)=1.35 v(we2)=1.35 v(we3)=1.35 v(dl1)=0.8 v(dl2)=0.8 v(dl3)=0.8
+ v(re)=0.8 v(ce)=0.635 v(xcell.sol)=0.8 v(xcell.dlc)=0.8 v(xcell.dlr)=0.8
xch we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vdda 0 vddd channel
xctl sel1 sel2 sel3 hold1 hold2 hold3 park on run sink 0 select_we1 run_at=1

.tran 20n 200u

.control
set num_threads=1
save v(we1) v(we2) v(we3) v(re)
run

* bias is V(WE) - V(RE) - (vwe - vref), at the worst of the three pads
foreach pad 1 2 3
  let bias{$pad} = v(we{$pad}) - v(re)
  meas tran b{$pad} avg bias{$pad} from=180u to=200u
end

set numdgt=10
print b1 b2 b3 > bias.dat
.endc
.end
