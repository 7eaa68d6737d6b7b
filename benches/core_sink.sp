* maumuxstat drawn readout core: sink hand-over as the pad's load goes through zero
.include $ROOT/benches/levels.spice

vdda vdda 0 {vdd}
xlevels vref vwe 0 levels

iib ib 0 1u
vpd pdin 0 0
rpd pdin pd 1k
bsink sinkin 0 v = v(vdda)
rsink sinkin sink 1k
viout iout 0 0.8

* force and sense on one pad; the electrode's working resistance carries the load, so
* the pad keeps a DC path of its own: 5.5 nA at 0.55 V across 100 MOhm, -1 nA at -0.1 V
xcore vwe pad pad iout sink ib pd vdda 0 readout
ecell cell0 0 vwe 0 1
vcell cell0 sol 0.55
rcell pad sol 100meg

.control
set num_threads=1
set numdgt=10

* The figure is microvolts at the pad, so Newton must settle far below the project's
* 1e-3 relative tolerance.
option reltol=1e-5 vntol=1e-8 abstol=1e-13

* pad error at 1 nA of net sink, against the pad at the smallest reading
dc vcell 0.55 -0.15 -0.05
let pad_error = 1e6 * (v(pad) - v(pad)[0])
meas dc sink_on_uv find pad_error at=-0.1
.endc
.end
