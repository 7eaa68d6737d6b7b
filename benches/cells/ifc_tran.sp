converter at 550, 55 and 5.5 nA

.param cur=550n
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}

* bias cell sink
ibias 0 bg 1u
xbd bg bg vssa vssa sg13_hv_nmos w=2u l=8u ng=1 m=1
xbs ib bg vssa vssa sg13_hv_nmos w=2u l=8u ng=1 m=1

* mirror output
isrc 0 iin {cur}

vref vrefs 0 0.8
rref vrefs vref 1k

* run from a level shifter
vrun runs 0 pwl(0 0 1.999u 0 2u {vdd})
rrun runs run 50
vpd pd 0 0

xifc iin vref run fout ib pd vdda vssa ifc
xls fout fout_d vddd vssa ls_down

* Gray counter clock pin
xload q fout_d vddd vddd vddd vssa sg13g2_dfrbpq_1

.control
set num_threads=1
let run = 0
foreach scale 1 0.1 0.01
  let run = run + 1
  set tag = "550n"
  if run = 2
    set tag = "55n"
  end
  if run = 3
    set tag = "5n5"
  end
  alterparam cur = {550n * $scale}
  let tstop = 2e-6 + 38e-6 / $scale

  * long steps into the slow trip at low currents stall the solver
  let tmax = 20e-9 / $scale
  if tmax > 100e-9
    let tmax = 100e-9
  end
  reset
  save v(iin) v(fout) v(fout_d) v(xifc.rst) v(vdda) i(vdda) @n.xifc.xmrst.nsg13_hv_nmos[ids]
  tran 1n $&tstop 0 $&tmax
  let half = v(vdda)[1] / 2

  * second and third periods after run rises
  meas tran t1 when v(fout)=$&half rise=2
  meas tran t2 when v(fout)=$&half rise=3
  meas tran t_out_fall when v(fout)=$&half fall=2
  meas tran t_rst_rise when v(xifc.rst)=$&half rise=2
  meas tran t_rst_fall when v(xifc.rst)=$&half fall=3
  let t_before = t_rst_fall - 2e-9
  let t_after = t_rst_fall + 5e-9
  meas tran v_reset find v(iin) at=$&t_before
  meas tran v_restart find v(iin) at=$&t_after
  meas tran t_d1 when v(fout_d)=0.6 rise=2
  meas tran t_d2 when v(fout_d)=0.6 fall=2
  meas tran i_avg avg i(vdda) from=$&t1 to=$&t2
  let ids_rst = @n.xifc.xmrst.nsg13_hv_nmos[ids]
  meas tran leak find ids_rst when v(iin)=0.75 rise=2

  let f_khz = 1e-3 / (t2 - t1)

  * dead time against the ideal ramp to vref, at full scale only
  if run = 1
    meas tran t_a when v(iin)=0.2 rise=3
    meas tran t_b when v(iin)=0.6 rise=3
    let ramp_to_vref = 0.8 * (t_b - t_a) / 0.4
    let dead_ns = ((t2 - t1) - ramp_to_vref) * 1e9
    echo "dead_ns = $&dead_ns"
  end
  let reset_ns = (t_rst_fall - t_rst_rise) * 1e9
  let fout_ns = (t_out_fall - t1) * 1e9
  let fout_d_ns = (t_d2 - t_d1) * 1e9
  let v_reset_uv = v_reset * 1e6
  let v_restart_mv = v_restart * 1e3
  let current_ua = -i_avg * 1e6
  let leak_pa = leak * 1e12
  echo "f_{$tag}_khz = $&f_khz"
  echo "reset_{$tag}_ns = $&reset_ns"
  echo "fout_{$tag}_ns = $&fout_ns"
  echo "fout_d_{$tag}_ns = $&fout_d_ns"
  echo "v_reset_{$tag}_uv = $&v_reset_uv"
  echo "v_restart_{$tag}_mv = $&v_restart_mv"
  echo "current_{$tag}_ua = $&current_ua"
  echo "switch_leak_{$tag}_pa = $&leak_pa"
end
.endc
.end
