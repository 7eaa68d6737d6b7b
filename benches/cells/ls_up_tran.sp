up shifter delay, static current and en forcing

vdda vdda 0 {vdd}
vssa vssa 0 0
vdddsrc vddd 0 pwl(0 {vddd} 8u {vddd} 9u 0 10u 0 11u {vddd})

* logic input through a 1.2 V buffer
vin ins 0 pwl(0 0 1u 0 1.001u {vddd} 2u {vddd} 2.001u 0 3u 0 3.001u {vddd} 6u {vddd} 6.001u 0 7u 0 7.001u {vddd} 7.9u {vddd} 7.901u 0)
rin ins ina 50
xbuf in ina vddd vssa sg13g2_buf_1

* en from the supply detector
ven ens 0 pwl(0 {vdd} 5u {vdd} 5.001u 0)
ren ens en 50

xls in out outb en vddd vdda vssa ls_up

* load: one force switch, 40 um of gate a side
vwe wes 0 1.35
rwe wes a 1k
xtn a out b vssa sg13_hv_nmos w=40u l=0.45u ng=4 m=1
xtp a outb b vdda sg13_hv_pmos w=40u l=0.4u ng=4 m=1
cb b 0 10p

.control
set num_threads=1
save v(in) v(out) v(outb) v(vdda) v(vddd) i(vdda) i(vdddsrc)
tran 0.1n 12u
let half = v(vdda)[1] / 2
let halfd = v(vddd)[1] / 2

* delays at the second pulse
meas tran t_in_rise when v(in)=$&halfd rise=2
meas tran t_in_fall when v(in)=$&halfd fall=1
meas tran t_out_rise when v(out)=$&half rise=2
meas tran t_out_fall when v(out)=$&half fall=1
meas tran t_outb_fall when v(outb)=$&half fall=2
meas tran t_outb_rise when v(outb)=$&half rise=1
let delay_rise_ns = (t_out_rise - t_in_rise) * 1e9
let delay_fall_ns = (t_out_fall - t_in_fall) * 1e9
let delay_outb_fall_ns = (t_outb_fall - t_in_rise) * 1e9
let delay_outb_rise_ns = (t_outb_rise - t_in_fall) * 1e9

* static current with in high, in low, and en low with vddd off
meas tran i_high avg i(vdda) from=3.5u to=4.5u
meas tran i_low avg i(vdda) from=2.5u to=2.9u
meas tran i_off avg i(vdda) from=9.2u to=9.9u
meas tran id_high avg i(vdddsrc) from=3.5u to=4.5u
let static_high_na = -i_high * 1e9
let static_low_na = -i_low * 1e9
let static_off_na = -i_off * 1e9
let vddd_static_na = -id_high * 1e9

* en low from 5 us
meas tran out_forced max v(out) from=5.1u to=12u
meas tran outb_forced min v(outb) from=5.1u to=12u
meas tran t_en when v(out)=$&half fall=2
let en_delay_ns = (t_en - 5e-6) * 1e9

echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_outb_fall_ns = $&delay_outb_fall_ns"
echo "delay_outb_rise_ns = $&delay_outb_rise_ns"
echo "static_high_na = $&static_high_na"
echo "static_low_na = $&static_low_na"
echo "static_off_na = $&static_off_na"
echo "vddd_static_na = $&vddd_static_na"
echo "out_forced_max_v = $&out_forced"
echo "outb_forced_min_v = $&outb_forced"
echo "en_delay_ns = $&en_delay_ns"
.endc
.end
