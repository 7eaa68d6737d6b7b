comparator delay on a cint-like ramp

vdda vdda 0 {vdd}
vssa vssa 0 0

* bias cell sink, cut in power-down
ibias 0 bg pwl(0 1u 9u 1u 9.001u 0)
xbd bg bg vssa vssa sg13_hv_nmos w=2u l=8u ng=1 m=1
xbs ib bg vssa vssa sg13_hv_nmos w=2u l=8u ng=1 m=1

* threshold and ramp
vref vrefs 0 0.8
rref vrefs inn 1k
vramp ramps 0 pwl(0 0.75 1u 0.75 1.75u 0.81 4u 0.81 4.005u 0 6u 0 6.5u 0.75 10u 0.75 10.75u 0.81 12u 0.81)
rramp ramps inp 1k
cinp inp 0 1p

* power-down from 9 us
vpd pds 0 pwl(0 0 9u 0 9.001u {vdd})
rpd pds pd 50

xcmp inp inn out ib pd vdda vssa comparator

* load: latch input of the converter
xlp lo out vdda vdda sg13_hv_pmos w=1u l=0.4u ng=1 m=1
xln lo out vssa vssa sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdda) i(vdda)
tran 0.2n 12u
let half = v(vdda)[1] / 2
meas tran t_cross when v(inp)=0.8 rise=1
meas tran t_rise when v(out)=$&half rise=1
meas tran t_drop when v(inp)=0.4 fall=1
meas tran t_fall when v(out)=$&half fall=1
meas tran i_low avg i(vdda) from=0.5u to=0.9u
meas tran i_high avg i(vdda) from=3u to=3.9u
meas tran i_pd avg i(vdda) from=11u to=12u
meas tran out_pd max v(out) from=10u to=12u
let delay_rise_ns = (t_rise - t_cross) * 1e9
let delay_fall_ns = (t_fall - t_drop) * 1e9
let current_low_ua = -i_low * 1e6
let current_high_ua = -i_high * 1e6
let current_pd_na = -i_pd * 1e9
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "current_low_ua = $&current_low_ua"
echo "current_high_ua = $&current_high_ua"
echo "current_pd_na = $&current_pd_na"
echo "out_pd_v = $&out_pd"
.endc
.end
