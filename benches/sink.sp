* maumuxstat readout and hold sinks: hand-over as each pad's load goes through zero, and
* the current that the readout's detector and sink add to the mirror input
.include $ROOT/benches/levels.spice

vdda vdda 0 {vdd}
xlevels vref vwe 0 levels

iib ib 0 1u
iibh ibh 0 1u
vpd pdin 0 0
rpd pdin pd 1k
vsel sel 0 1
bsink sinkin 0 v = v(vdda) * v(sel)
rsink sinkin sink 1k
bon onin 0 v = v(vdda)
ron onin on 1k

* readout built from its three cells, with an ammeter between mirror input and pass; an
* AC source in series with each sense input gives the amplifier's own gain in the loop
xreg vwe sense gate pad sink det ib pd vdda 0 we_reg
vsense pad sense dc 0 ac 0
xpass gate pass_in pad rep det pass_read
vprobe mirin pass_in 0
xmir mirin iout rep pd vdda 0 mirror
viout iout 0 0.8
* the electrode's working resistance carries the load, so the pad keeps a DC path of
* its own: 5.5 nA at 0.55 V across 100 MOhm, -1 nA at -0.1 V
ecell cell0 0 vwe 0 1
vcell cell0 sol 0.55
rcell pad sol 100meg

* hold regulator with its own pass, sink enabled as in the channel
xhold vwe hsense hgate hpad on hdet ibh pd vdda 0 we_reg
vhsense hpad hsense dc 0 ac 0
xhpass hgate vdda hpad hdet pass_hold
ehcell hcell0 0 vwe 0 1
vhcell hcell0 hsol 0.55
rhcell hpad hsol 50meg

.control
set num_threads=1
set numdgt=10

* The figures are microvolts at the pad and picoamperes, so Newton must settle far
* below the project's 1e-3 relative tolerance.
option reltol=1e-5 vntol=1e-8 abstol=1e-13

* pad error at 1 nA of net sink, against the pad at the smallest load
dc vcell 0.55 -0.15 -0.05
let pad_error = 1e6 * (v(pad) - v(pad)[0])
meas dc sink_on_uv find pad_error at=-0.1

dc vhcell 0.55 -0.1 -0.05
let hold_error = 1e6 * (v(hpad) - v(hpad)[0])
meas dc hold_sink_on_uv find hold_error at=-0.05

* what the pass carries beyond the pad's 5.5 nA, sink enabled and disabled
alter vcell dc = 0.55
dc vsel 1 0 -1
let extra = 1e12 * (i(vprobe) - (v(pad) - v(sol)) / 100meg)
meas dc mirror_input_on_pa find extra at=1
meas dc mirror_input_off_pa find extra at=0

* gain at the gates' own levels: readout at 5.5 and 550 nA, hold at 11 nA
alter @vsense[acmag] = 1
ac lin 1 0.01 0.01
let readout_gain_5n5_db = db(v(gate) / (v(sense) - v(vwe)))
print readout_gain_5n5_db
alter rcell = 1meg
ac lin 1 0.01 0.01
let readout_gain_550n_db = db(v(gate) / (v(sense) - v(vwe)))
print readout_gain_550n_db
alter @vsense[acmag] = 0
alter @vhsense[acmag] = 1
ac lin 1 0.01 0.01
let hold_gain_11n_db = db(v(hgate) / (v(hsense) - v(vwe)))
print hold_gain_11n_db
.endc
.end
