* Static channel controls with WE1 on the readout, through 50 Ohm

.subckt select_we1 sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vssa run_at=10u
vhigh high vssa {vddd}
vlow low vssa 0
vrun run_s vssa pwl(0 0 {run_at} 0 {run_at + 1n} {vddd})
rsel1 high sel1 50
rsel2 low sel2 50
rsel3 low sel3 50
rhold1 low hold1 50
rhold2 high hold2 50
rhold3 high hold3 50
rpark low park 50
ron high on 50
rrun run_s run 50
rsink low sink 50
.ends select_we1
