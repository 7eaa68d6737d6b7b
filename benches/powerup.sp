* maumuxstat power-up: vdda present, vddd and ibias at 0, every shifter in either state
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice

* the latch node x of every shifter starts at this level, y at the other
.param latch=1

* vdda rises in 1 us with every latch in its initial state
vdda vdda 0 pwl(0 0 1u {vdd})
vvddd vddd 0 0
xlevels vref vwe 0 levels
iibias vdda ibias 0

* 110 MOhm keeps the cell's own discharge below 0.05 mV in 10 ms
xcell we1 we2 we3 re ce dl1 dl2 dl3 0 electrodes rw1=110meg rw2=110meg rw3=110meg cdl_ce=12u
.ic v(we1)=1.35 v(we2)=1.35 v(we3)=1.35 v(dl1)=0.8 v(dl2)=0.8 v(dl3)=0.8
+ v(re)=0.8 v(ce)=0.8

xch we1 we2 we3 re ce vref vwe ibias fout
+ control control control control control control control control control control vdda 0 vddd channel
rcontrol control 0 50

.ic v(xch.xcore.xlsel1.x)={latch*vdd} v(xch.xcore.xlsel1.y)={(1-latch)*vdd}
+ v(xch.xcore.xlsel2.x)={latch*vdd} v(xch.xcore.xlsel2.y)={(1-latch)*vdd}
+ v(xch.xcore.xlsel3.x)={latch*vdd} v(xch.xcore.xlsel3.y)={(1-latch)*vdd}
+ v(xch.xcore.xlhold1.x)={latch*vdd} v(xch.xcore.xlhold1.y)={(1-latch)*vdd}
+ v(xch.xcore.xlhold2.x)={latch*vdd} v(xch.xcore.xlhold2.y)={(1-latch)*vdd}
+ v(xch.xcore.xlhold3.x)={latch*vdd} v(xch.xcore.xlhold3.y)={(1-latch)*vdd}
+ v(xch.xcore.xlpark.x)={latch*vdd} v(xch.xcore.xlpark.y)={(1-latch)*vdd}
+ v(xch.xcore.xlon.x)={latch*vdd} v(xch.xcore.xlon.y)={(1-latch)*vdd}
+ v(xch.xcore.xlrun.x)={latch*vdd} v(xch.xcore.xlrun.y)={(1-latch)*vdd}
+ v(xch.xcore.xlsink.x)={latch*vdd} v(xch.xcore.xlsink.y)={(1-latch)*vdd}

.control
set num_threads=1
set numdgt=10
save v(we1) v(we2) v(we3) v(re)
foreach state 1 0
  alterparam latch = $state
  reset
  tran 1u 10m uic
  foreach pad 1 2 3
    let bias = v(we{$pad}) - v(re)
    meas tran start_{$state}_{$pad} find bias at=2u
    meas tran high_{$state}_{$pad} max bias from=2u to=10m
    meas tran low_{$state}_{$pad} min bias from=2u to=10m
    print start_{$state}_{$pad} high_{$state}_{$pad} low_{$state}_{$pad} >> powerup.dat
  end
  destroy all
end
.endc
.end
