* maumuxstat linearity: converter frequency at the four cell currents on WE1
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice
.include $ROOT/benches/select_we1.spice

.param rwork=1meg
.include $ROOT/benches/we1_channel.spice

.control
set num_threads=1
set numdgt=10

* converter released at 10 us, then five periods at each current
foreach rw 1 2 10 100
  alterparam rwork = {$rw}meg
  reset
  let stop = 10e-6 + 5 * 10e-6 * $rw
  save v(fout) v(we1) v(dl1)
  tran 20n $&stop 0 1u

  * two periods from the second converter edge, whose ramp starts from a full reset
  meas tran first when v(fout)=0.6 rise=2
  meas tran last when v(fout)=0.6 rise=4
  let cell = v(we1) - v(dl1)
  meas tran vcell avg cell from=$&first to=$&last
  let frequency = 2/(last - first)
  let current = vcell/($rw * 1e6)
  echo "$&current $&frequency" >> linearity.dat
  destroy all
end
.endc
.end
