logic-supply detector trip points and current

* vdda rises first, then vddd ramps up and down over 1 ms each way
vdda vdda 0 pwl(0 0 20u {vdd})
vdet vdet 0 pwl(0 0 20u {vdd})
vssa vssa 0 0
vsup vddd 0 pwl(0 0 100u 0 1.1m 1.2 1.5m 1.2 2.5m 0 2.8m 0)

xok vddd ok vdet vssa vddd_ok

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
save v(ok) v(vddd) v(vdet) i(vdet) v(o0) v(ob0)
tran 100n 2.8m 0 1u
let half = v(vdet)[length(time) - 1] / 2

meas tran t_up when v(ok)=$&half rise=1
meas tran t_down when v(ok)=$&half fall=1
meas tran trip_up find v(vddd) at=$&t_up
meas tran trip_down find v(vddd) at=$&t_down

* detector current, vddd off and on
meas tran i_off avg i(vdet) from=60u to=95u
meas tran i_on avg i(vdet) from=1.3m to=1.5m
meas tran ok_off_max max v(ok) from=25u to=100u
meas tran ok_end_max max v(ok) from=2.6m to=2.8m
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
