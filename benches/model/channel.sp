model bench: channel frequency at 55 nA on WE1

.param rwork=10meg
.csparam window={tstop}
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice
.include $ROOT/benches/select_we1.spice
.include $ROOT/benches/we1_channel.spice

.control
set num_threads=1
save v(fout) v(we1) v(dl1)

* Converter released at 10 us, two periods from its first edge. The model bench sets
* tstop so that a channel at half the converter block's frequency still shows them.
tran 20n $&window 0 1u
meas tran first when v(fout)=0.6 rise=1
meas tran last when v(fout)=0.6 rise=3
let cell = v(we1) - v(dl1)
meas tran vcell avg cell from=$&first to=$&last
let frequency = 2 / (last - first)
echo "f_channel = $&frequency" > channel.dat
echo "vcell = $&vcell" >> channel.dat
.endc
.end
