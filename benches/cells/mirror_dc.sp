mirror copy error and input headroom
vsup vdda 0 {vdd}

* bias and control
vsel sel 0 0
bpd pdin 0 v=v(vdda)*v(sel)
rpd pdin pd 1k

* input current into the readout pass, output held on cint
iin in 0 5.5n
vout out 0 0.4

xdut in out rep pd vdda 0 mirror

.control
set num_threads=1
save all

alter iin dc=5.5e-9
op
let err = 100 * (i(vout) / 5.5e-9 - 1)
let drop = v(vdda) - v(in)
let vsd_in = v(vdda) - v(xdut.x1)
echo "copy_err_5n5_pct = $&err"
echo "in_drop_5n5_v = $&drop"
echo "vsd_in_5n5_v = $&vsd_in"

alter iin dc=55e-9
op
let err = 100 * (i(vout) / 55e-9 - 1)
let drop = v(vdda) - v(in)
echo "copy_err_55n_pct = $&err"
echo "in_drop_55n_v = $&drop"

alter iin dc=550e-9
op
let err = 100 * (i(vout) / 550e-9 - 1)
let drop = v(vdda) - v(in)
let vsd_in = v(vdda) - v(xdut.x1)
echo "copy_err_550n_pct = $&err"
echo "in_drop_550n_v = $&drop"
echo "vsd_in_550n_v = $&vsd_in"

alter iin dc=24e-6
op
let err = 100 * (i(vout) / 24e-6 - 1)
let drop = v(vdda) - v(in)
echo "copy_err_24u_pct = $&err"
echo "in_drop_24u_v = $&drop"

* power-down leakage from vdda
alter vsel dc=1
alter iin dc=0
op
let ileak = -1e12 * i(vsup)
echo "pd_leakage_pa = $&ileak"
.endc
.end
