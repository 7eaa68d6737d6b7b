down shifter delay and pulse width

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0

* converter output: a 30 ns pulse, then a long one
vin ins 0 pwl(0 0 1u 0 1.001u {vdd} 1.03u {vdd} 1.031u 0 2u 0 2.001u {vdd} 3u {vdd} 3.001u 0)
rin ins in 50

xls in out vddd vssa ls_down

* Gray counter clock pin
xff q out vddd vddd vddd vssa sg13g2_dfrbpq_1

.control
set num_threads=1
save v(in) v(out) v(vdda) v(vddd) i(vddd)
tran 0.05n 4u
let half = v(vdda)[1] / 2
let halfd = v(vddd)[1] / 2
meas tran t_in_rise when v(in)=$&half rise=2
meas tran t_in_fall when v(in)=$&half fall=2
meas tran t_out_rise when v(out)=$&halfd rise=2
meas tran t_out_fall when v(out)=$&halfd fall=2
meas tran t_p_in_rise when v(in)=$&half rise=1
meas tran t_p_in_fall when v(in)=$&half fall=1
meas tran t_p_rise when v(out)=$&halfd rise=1
meas tran t_p_fall when v(out)=$&halfd fall=1
meas tran i_high avg i(vddd) from=2.5u to=2.9u
meas tran i_low avg i(vddd) from=3.5u to=3.9u
let delay_rise_ns = (t_out_rise - t_in_rise) * 1e9
let delay_fall_ns = (t_out_fall - t_in_fall) * 1e9
let pulse_in_ns = (t_p_in_fall - t_p_in_rise) * 1e9
let pulse_out_ns = (t_p_fall - t_p_rise) * 1e9
let static_high_na = -i_high * 1e9
let static_low_na = -i_low * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "pulse_in_ns = $&pulse_in_ns"
echo "pulse_out_ns = $&pulse_out_ns"
echo "vddd_static_high_na = $&static_high_na"
echo "vddd_static_low_na = $&static_low_na"
.endc
.end
