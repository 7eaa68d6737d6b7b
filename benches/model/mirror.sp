model bench: mirror gain, leakage and output capacitance

* Input drawn by the readout pass, output held at half the ramp on cint
vdda vdda 0 {vdd}
vpd pd 0 0
iin in 0 55n
vout out 0 dc 0.4 ac 1
xdut in out rep pd vdda 0 mirror

.control
set num_threads=1
save i(vout)

op
let i_out = i(vout)
echo "i_out_55n = $&i_out" > mirror.dat

alter iin dc=0
op
let i_out = i(vout)
echo "i_out_0 = $&i_out" >> mirror.dat

* the capacitance that the mirror adds to cint, at 1 kHz
alter iin dc=55n
ac lin 1 1k 1k
let c_out = abs(imag(i(vout))) / (2 * pi * 1e3)
echo "c_out = $&c_out" >> mirror.dat
.endc
.end
