* maumuxstat noise: input-referred cell current noise at 100 MOhm, converter in reset
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice
.include $ROOT/benches/select_we1.spice

vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xlevels vref vwe 0 levels
iibias vdda ibias 1u

xcell we1 we2 we3 re ce dl1 dl2 dl3 0 electrodes rw1=100meg rw2=100meg rw3=100meg cdl_ce=12u
xch we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vdda 0 vddd channel
xctl sel1 sel2 sel3 hold1 hold2 hold3 park on run sink 0 select_we1

* the input: a zero current source across WE1's working resistance
icell dl1 we1 dc 0 ac 1

.control
set num_threads=1
* the converter's reset switch holds cint, so the mirror output current reaches it
noise v(xch.xcore.cint) icell dec 20 0.01 1
setplot noise2
let noise_pa = inoise_total*1e12
echo "noise_pa = $&noise_pa"
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.dat inoise_spectrum
.endc
.end
