* Channel reading WE1 at rwork, with bench supplies, levels and electrodes

vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xlevels vref vwe 0 levels
iibias vdda ibias 1u

xcell we1 we2 we3 re ce dl1 dl2 dl3 0 electrodes rw1={rwork} rw2=1meg rw3=1meg cdl_ce=12u
xch we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vdda 0 vddd channel
xctl sel1 sel2 sel3 hold1 hold2 hold3 park on run sink 0 select_we1 run_at=10u
