we_reg readout loop with pass_read, mirror and one electrode
.param rw=1meg
vsup vdda 0 {vdd}

* bias, levels and control
iib ib 0 1u
vwe wein 0 pwl(0 1.35 2m 1.35 2.001m 1.351)
rwe wein set 1k
vpd pdin 0 0
rpd pdin pd 1k
vsk skin 0 {vdd}
rsk skin sink 1k

* regulator, readout pass and mirror into a held cint level
xreg set sense gate force sink det ib pd vdda 0 we_reg
xpass gate min force rep det pass_read
xmir min mout rep pd vdda 0 mirror
vmout mout 0 0.4

* force through 1 kOhm, sense direct; AC injection for the loop gain
rforce force we 1k
vinj sense we dc 0 ac 1

* electrode
cpad we 0 10p
rsol we dl 190
cdl dl sol 1.2u
rwork dl sol {rw}
vsol sol 0 0.8

.control
set num_threads=1
save all

* 550 nA
op
let err = 1000 * (v(we) - 1.35)
let icell = 1e9 * (v(dl) - 0.8) / 1meg
let gtop = v(vdda) - v(gate)
let drop = v(vdda) - v(min)
echo "bias_err_550n_mv = $&err"
echo "cell_550n_na = $&icell"
echo "gate_550n_v = $&v(gate)"
echo "gate_550n_below_vdda_v = $&gtop"
echo "in_drop_550n_v = $&drop"
ac dec 20 1 10meg
let loop = -v(we) / v(sense)
let mag = db(loop)
let ph = 180 + 180 / pi * cph(loop)
meas ac m_fc_550n when mag=0 cross=1
meas ac m_pm_550n find ph when mag=0 cross=1
echo "crossover_550n_hz = $&m_fc_550n"
echo "phase_margin_550n_deg = $&m_pm_550n"
tran 2u 6m
meas tran m_v0 find v(we) at=1.99m
meas tran m_vmax max v(we) from=2m to=6m
meas tran m_vend find v(we) at=6m
let os = 100 * (m_vmax - m_vend) / (m_vend - m_v0)
let stepmv = 1000 * (m_vend - m_v0)
echo "step_550n_mv = $&stepmv"
echo "overshoot_550n_pct = $&os"

* 5.5 nA
alterparam rw=100meg
reset
op
let err = 1000 * (v(we) - 1.35)
let icell = 1e9 * (v(dl) - 0.8) / 100meg
let gtop = v(vdda) - v(gate)
let drop = v(vdda) - v(min)
echo "bias_err_5n5_mv = $&err"
echo "cell_5n5_na = $&icell"
echo "gate_5n5_v = $&v(gate)"
echo "gate_5n5_below_vdda_v = $&gtop"
echo "in_drop_5n5_v = $&drop"
ac dec 20 0.1 10meg
let loop = -v(we) / v(sense)
let mag = db(loop)
let ph = 180 + 180 / pi * cph(loop)
meas ac m_fc_5n5 when mag=0 cross=1
meas ac m_pm_5n5 find ph when mag=0 cross=1
echo "crossover_5n5_hz = $&m_fc_5n5"
echo "phase_margin_5n5_deg = $&m_pm_5n5"
tran 5u 12m
meas tran m_v0b find v(we) at=1.99m
meas tran m_vmaxb max v(we) from=2m to=12m
meas tran m_vendb find v(we) at=12m
let os = 100 * (m_vmaxb - m_vendb) / (m_vendb - m_v0b)
let stepmv = 1000 * (m_vendb - m_v0b)
echo "step_5n5_mv = $&stepmv"
echo "overshoot_5n5_pct = $&os"
.endc
.end
