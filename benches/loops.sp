* maumuxstat loops: control, readout and hold loops broken by Tian's probe
.include $ROOT/channel.spice
.include $ROOT/benches/electrodes.spice
.include $ROOT/benches/levels.spice
.include $ROOT/benches/select_we1.spice

.param rwork=1meg cdlce=12u

vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
xlevels vref vwe 0 levels
iibias vdda ibias 1u

xcell we1 we2 we3 re ca_forward dl1 dl2 dl3 0 electrodes
+ rw1={rwork} rw2={rwork} rw3={rwork} cdl_ce={cdlce}
xcore we1 we2 we3 re ca_return vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink
+ readout_return readout_forward hold_return hold_forward vdda 0 vddd channel_core
xctl sel1 sel2 sel3 hold1 hold2 hold3 park on run sink 0 select_we1

* probes: forward side feeds the amplifier, return side is driven by the loop
vca ca_forward ca_return dc 0 ac 0
ica 0 ca_forward dc 0 ac 0
vreadout readout_forward readout_return dc 0 ac 0
ireadout 0 readout_forward dc 0 ac 0
vhold hold_forward hold_return dc 0 ac 0
ihold 0 hold_forward dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10

foreach rw 1meg 110meg
  foreach cdl 1200n 12u
    alterparam rwork = $rw
    alterparam cdlce = $cdl
    reset

    foreach loop ca readout hold
      alter @v{$loop}[acmag] = 1
      ac dec 20 0.1 100meg
      let tv = -v({$loop}_return)/v({$loop}_forward)
      set voltage_plot = $curplot
      alter @v{$loop}[acmag] = 0
      alter @i{$loop}[acmag] = 1
      ac dec 20 0.1 100meg
      let ti = i(v{$loop})/(1 - i(v{$loop}))
      alter @i{$loop}[acmag] = 0
      let tv_re = real({$voltage_plot}.tv)
      let tv_im = imag({$voltage_plot}.tv)
      let ti_re = real(ti)
      let ti_im = imag(ti)
      wrdata loop_{$loop}_{$rw}_{$cdl}.dat tv_re tv_im ti_re ti_im
      destroy all
    end
  end
end
.endc
.end
