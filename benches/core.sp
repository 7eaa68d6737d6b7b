* maumuxstat drawn readout core alone holding a 1 MOhm electrode at 550 nA
.include $ROOT/benches/levels.spice

vdda vdda 0 {vdd}
xlevels vref vwe 0 levels

* bias as the bias cell sinks it, control low through the level source resistance
iib ib 0 1u
vpd pdin 0 0
rpd pdin pd 1k
vsink sinkin 0 0
rsink sinkin sink 1k

* mirror output into a held cint level
viout iout 0 0.8

* force and sense on one pad, 1 MOhm to vwe - 0.55 V
xcore vwe pad pad iout sink ib pd vdda 0 readout
ewe we0 0 vwe 0 1
vcell we0 sol 0.55
rcell pad sol 1meg

.control
set num_threads=1
set numdgt=10
op
let err = 1000 * (v(pad) - v(vwe))
let icell = 1e9 * (v(pad) - v(sol)) / 1meg
echo "bias_error_mv = $&err"
echo "cell_na = $&icell"
.endc
.end
