bias_dc: bias distribution output currents over the compliance range, total current and power-down leakage

* supplies and reference current
vdda vdda 0 {vdd}
vssa vssa 0 0
iref vdda ibias 1u
vpd pd 0 0
xbias ibias pd ca rd hd cmp vdda vssa bias

* outputs held at a common compliance level, each through its own ammeter
vout out 0 {vdd - 0.9}
vca out ca 0
vrd out rd 0
vhd out hd 0
vcmp out cmp 0

* power-down copy: reference off, pd high, outputs at 2.7 V
vpd2 pd2 0 {vdd}
vdda2 vdda2 0 {vdd}
ioff vdda2 ibias2 0
xoff ibias2 pd2 leak leak leak leak vdda2 vssa bias
vleak leak 0 2.7

.control
set num_threads=1

* operating point at 0.9 V below vdda
op
let itotal = (i(vca) + i(vrd) + i(vhd) + i(vcmp) + 1u) * 1e6
echo "total_ua = $&itotal"
let ileak = -i(vleak) * 1e12
echo "pd_out_leak_pa = $&ileak"
echo "ibias_pin_v = $&v(ibias)"

* each output over 1.5 to 2.7 V
dc vout 1.5 2.7 0.02
let worst = 0
foreach name ca rd hd cmp
  let iout = i(v{$name}) * 1e6
  let ilow = iout[0]
  let ihigh = iout[length(iout) - 1]
  let err = 100 * vecmax(abs(iout - 1))
  echo "i_{$name}_1v5_ua = $&ilow"
  echo "i_{$name}_2v7_ua = $&ihigh"
  echo "err_{$name}_pct = $&err"
  if err > worst
    let worst = err
  end
end
echo "err_worst_pct = $&worst"
.endc
.end
