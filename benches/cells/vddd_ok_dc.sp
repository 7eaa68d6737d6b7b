logic-supply detector trip points and current

* vdda rises first, then vddd ramps up and down over 1 ms each way
vdda vdda 0 pwl(0 0 20u {vdd})
vdet vdet 0 pwl(0 0 20u {vdd})
vssa vssa 0 0
vsup vddd 0 pwl(0 0 100u 0 1.1m {vddd} 1.5m {vddd} 2.5m 0 6m 0)

xok vddd ok vdet vssa vddd_ok

* a second detector on steady supplies, for the operating point alone
vstatic_a static_a 0 {vdd}
vstatic_d static_d 0 {vddd}
xstatic static_d static_ok static_a vssa vddd_ok

* load: the en pins of ten up shifters
xl0 vssa o0 ob0 ok vddd vdda vssa ls_up
xl1 vssa o1 ob1 ok vddd vdda vssa ls_up
xl2 vssa o2 ob2 ok vddd vdda vssa ls_up
xl3 vssa o3 ob3 ok vddd vdda vssa ls_up
xl4 vssa o4 ob4 ok vddd vdda vssa ls_up
xl5 vssa o5 ob5 ok vddd vdda vssa ls_up
xl6 vssa o6 ob6 ok vddd vdda vssa ls_up
xl7 vssa o7 ob7 ok vddd vdda vssa ls_up
xl8 vssa o8 ob8 ok vddd vdda vssa ls_up
xl9 vssa o9 ob9 ok vddd vdda vssa ls_up

.control
set num_threads=1

* operating point of the steady detector
op
let op_ok_v = v(static_ok)
let op_current_na = -i(vstatic_a) * 1e9
echo "op_ok_v = $&op_ok_v"
echo "op_current_na = $&op_current_na"
destroy all

save v(ok) v(vddd) v(vdet) i(vdet) v(o0) v(ob0)
tran 100n 6m 0 1u
let half = v(vdet)[length(time) - 1] / 2

meas tran t_up when v(ok)=$&half rise=1
meas tran t_down when v(ok)=$&half fall=1
meas tran trip_up find v(vddd) at=$&t_up
meas tran trip_down find v(vddd) at=$&t_down

* detector current, vddd off and on
meas tran i_off avg i(vdet) from=60u to=95u
meas tran i_on avg i(vdet) from=1.3m to=1.5m
meas tran ok_off_max max v(ok) from=25u to=100u
meas tran ok_end_max max v(ok) from=5.8m to=6m
meas tran out_max max v(o0) from=25u to=100u
let current_vddd_off_na = -i_off * 1e9
let current_vddd_on_na = -i_on * 1e9
let hysteresis_mv = (trip_up - trip_down) * 1e3

echo "trip_up_v = $&trip_up"
echo "trip_down_v = $&trip_down"
echo "hysteresis_mv = $&hysteresis_mv"
echo "current_vddd_off_na = $&current_vddd_off_na"
echo "current_vddd_on_na = $&current_vddd_on_na"
echo "ok_vddd_off_max_v = $&ok_off_max"
echo "ok_after_max_v = $&ok_end_max"
echo "shifter_out_vddd_off_max_v = $&out_max"
.endc
.end
