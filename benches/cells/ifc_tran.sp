converter at one input current

.param cur=550n
.csparam cur={cur}
vdda vdda 0 {vdd}
vssa vssa 0 0
vddd vddd 0 {vddd}

* comparator branch of the bias cell
ibias 0 bc 1u
xbc bc bc bd vssa sg13_hv_nmos w=4u l=2u ng=1 m=1
xbd bd bd vssa vssa sg13_hv_nmos w=8u l=10u ng=2 m=1
xoc ib bc bo vssa sg13_hv_nmos w=4u l=2u ng=1 m=1
xod bo bd vssa vssa sg13_hv_nmos w=8u l=10u ng=2 m=1
cbc bc 0 5f
cbd bd 0 5f
cib ib 0 20f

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

* two periods after run rises
let period = 5.5e-12 / cur
let tstop = 2e-6 + 2.3 * period
save v(iin) v(fout) v(fout_d) v(xifc.rst) v(vdda) i(vdda) @n.xifc.xmrst.nsg13_hv_nmos[ids]
tran 1n $&tstop 0 1u
let half = v(vdda)[1] / 2

* second ramp, from the first trip to the second
meas tran t1 when v(fout)=$&half rise=1
meas tran t2 when v(fout)=$&half rise=2
meas tran t_out_fall when v(fout)=$&half fall=2
meas tran t_rst_rise when v(xifc.rst)=$&half rise=2
meas tran t_rst_fall when v(xifc.rst)=$&half fall=3
let t_before = t_rst_fall - 2e-9
let t_after = t_rst_fall + 5e-9
meas tran v_reset find v(iin) at=$&t_before
meas tran v_restart find v(iin) at=$&t_after
meas tran t_d1 when v(fout_d)=0.6 rise=2
meas tran t_d2 when v(fout_d)=0.6 fall=2
meas tran t_a when v(iin)=0.2 rise=2
meas tran t_b when v(iin)=0.6 rise=2
meas tran i_ramp avg i(vdda) from=$&t_a to=$&t_b
let ids_rst = @n.xifc.xmrst.nsg13_hv_nmos[ids]
meas tran leak find ids_rst when v(iin)=0.75 rise=2

* dead time against the ideal ramp to vref
let ramp_to_vref = 0.8 * (t_b - t_a) / 0.4
let dead_ns = ((t2 - t1) - ramp_to_vref) * 1e9
let f_khz = 1e-3 / (t2 - t1)
let reset_ns = (t_rst_fall - t_rst_rise) * 1e9
let fout_ns = (t_out_fall - t2) * 1e9
let fout_d_ns = (t_d2 - t_d1) * 1e9
let v_reset_uv = v_reset * 1e6
let v_restart_mv = v_restart * 1e3
let comparator_ua = -i_ramp * 1e6
let switch_leak_pa = leak * 1e12
echo "f_khz = $&f_khz"
echo "dead_ns = $&dead_ns"
echo "reset_ns = $&reset_ns"
echo "fout_ns = $&fout_ns"
echo "fout_d_ns = $&fout_d_ns"
echo "v_reset_uv = $&v_reset_uv"
echo "v_restart_mv = $&v_restart_mv"
echo "comparator_ua = $&comparator_ua"
echo "switch_leak_pa = $&switch_leak_pa"
.endc
.end
