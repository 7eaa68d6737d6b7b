* maumuxstat sink noise: WE1 at 100 MOhm on the readout with regulator noise, converter running
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice
.include $ROOT/benches/select_we1.spice
.include $ROOT/benches/sink_noise_tones.spice

* sink 1 enables the readout's class-B sink, 0 holds it off as the sequencer does
* before counting. noise 0 leaves the injected noise out, for the control run.
.param sink=0 noise=1 rw=100meg start=5m tstop=45m
.csparam sink={sink}
.csparam rw={rw}
.csparam start={start}
.csparam tstop={tstop}
.csparam noise={noise}

* supplies and levels
vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xlevels vref_level vwe_level 0 levels
iibias vdda ibias 1u

* regulator noise in series with vwe, and the zero sources that the noise analyses drive
vwe_input vwe_level vwe_quiet dc 0 ac 0
xnoise tones 0 regulator_noise
enoise vwe vwe_quiet tones 0 {noise}
vref_input vref_level vref dc 0 ac 0

xcell we1 we2 we3 re ce dl1 dl2 dl3 0 electrodes rw1={rw} rw2=1meg rw3=1meg cdl_ce=12u
xch we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vdda 0 vddd channel

* select_we1 drives its own sink pin low, which is left open here
xctl sel1 sel2 sel3 hold1 hold2 hold3 park on run sink_unused 0 select_we1 run_at=10u
vsink sink_s 0 {vddd * sink}
rsink sink_s sink 50

.control
set num_threads=1
set numdgt=10

* Input-referred noise of each amplifier at its own high-impedance node. The floor is
* the least density from 10 to 100 kHz, which scripts/sink_noise_tones.tcl takes.
alter @vwe_input[acmag] = 1
noise v(xch.xcore.xreadout.gate) vwe_input dec 10 1 1meg
setplot noise1
let band = (frequency ge 9.99k) * (frequency le 100.1k)
let floor_readout = vecmin(inoise_spectrum + 1 - band)
let flicker_readout = inoise_spectrum[0]
print floor_readout flicker_readout > sink_noise.dat
alter @vwe_input[acmag] = 0
alter @vref_input[acmag] = 1
noise v(xch.xcore.xca.x) vref_input dec 10 1 1meg
setplot noise3
let band = (frequency ge 9.99k) * (frequency le 100.1k)
let floor_ca = vecmin(inoise_spectrum + 1 - band)
print floor_ca >> sink_noise.dat
alter @vref_input[acmag] = 0

save v(fout) v(we1) v(dl1) @c.xcell.cdl1[i] v(vdda) v(xch.xcore.xreadout.gate) v(xch.xcore.xreadout.mirin)
tran 20n $&tstop 0 1u

* window from the first converter edge after start to the last
meas tran first when v(fout)=0.6 rise=1 td=$&start
meas tran last when v(fout)=0.6 rise=last
let up = v(fout) gt 0.6
let samples = length(up)
let final = samples - 1
let time_after = time[1,$&final]
let rising = up[1,$&final] * (1 - up[0,$&final - 1])
let inside = (time_after gt first + 2u) * (time_after lt last + 2u)
let periods = mean(rising * inside) * length(rising)

* cell current, and the double layer's own current over the same window
let cell = v(we1) - v(dl1)
meas tran vcell avg cell from=$&first to=$&last
let demand = @c.xcell.cdl1[i]
meas tran demand_mean avg demand from=$&first to=$&last
meas tran demand_rms rms demand from=$&first to=$&last

* The pass's own source is the mirror input, while the sink detector's is vdda.
let pass_vsg = v(xch.xcore.xreadout.mirin) - v(xch.xcore.xreadout.gate)
let pass_vsg_rest = pass_vsg[0]
meas tran pass_vsg_min min pass_vsg from=$&first to=$&last
let detector_vsg = v(vdda) - v(xch.xcore.xreadout.gate)
meas tran detector_vsg_min min detector_vsg from=$&first to=$&last

let rwork = rw
let sink_on = sink
let noise_on = noise
print first last periods vcell rwork demand_mean demand_rms sink_on noise_on >> sink_noise.dat
print pass_vsg_rest pass_vsg_min detector_vsg_min >> sink_noise.dat
.endc
.end
