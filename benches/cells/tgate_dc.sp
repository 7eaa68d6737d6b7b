tgate_dc: transmission gate on-resistance at the WE level and off leakage

vdda vdda 0 {vdd}
vssa vssa 0 0

* gate levels
von von 0 {vdd}
voff voff 0 0

* on-resistance: 1.35 V on both sides, 1 mV across
vwe we 0 1.35
vforce_a we fa 0
vforce_b fb 0 1.349
xforce fa fb von voff vdda vssa tgate_force
vhold_a we ha 0
vhold_b hb 0 1.349
xhold ha hb von voff vdda vssa tgate_hold
vmin_a we ma 0
vmin_b mb 0 1.349
xmin ma mb von voff vdda vssa tgate_min

* off leakage: 1.35 V on one side, 0.8 V or 0 V on the other
vref ref 0 0.8
vforce1_a we f1a 0
vforce1_b ref f1b 0
xforce1 f1a f1b voff von vdda vssa tgate_force
vhold1_a we h1a 0
vhold1_b ref h1b 0
xhold1 h1a h1b voff von vdda vssa tgate_hold
vmin1_a we m1a 0
vmin1_b ref m1b 0
xmin1 m1a m1b voff von vdda vssa tgate_min
vforce0_a we f0a 0
vforce0_b f0b 0 0
xforce0 f0a f0b voff von vdda vssa tgate_force
vhold0_a we h0a 0
vhold0_b h0b 0 0
xhold0 h0a h0b voff von vdda vssa tgate_hold
vmin0_a we m0a 0
vmin0_b m0b 0 0
xmin0 m0a m0b voff von vdda vssa tgate_min

* hold switch opening and closing, both sides held at 1.35 V
ven_open gopen 0 pwl(0 {vdd} 10n {vdd} 12n 0)
venb_open gopenb 0 pwl(0 0 10n 0 12n {vdd})
vopen_a we opa 0
vopen_b opb 0 1.35
xhold_open opa opb gopen gopenb vdda vssa tgate_hold
ven_close gclose 0 pwl(0 0 10n 0 12n {vdd})
venb_close gcloseb 0 pwl(0 {vdd} 10n {vdd} 12n 0)
vclose_a we cla 0
vclose_b clb 0 1.35
xhold_close cla clb gclose gcloseb vdda vssa tgate_hold

.control
set num_threads=1
op
let r_force = 1m / i(vforce_a)
let r_hold = 1m / i(vhold_a)
let r_min = 1m / i(vmin_a)
echo "r_force_ohm = $&r_force"
echo "r_hold_ohm = $&r_hold"
echo "r_min_ohm = $&r_min"

* leakage drawn from the 1.35 V side, and delivered into the far side
* Junction leakage to the wells and the substrate makes the two differ.
foreach cell force hold min
  let la = i(v{$cell}1_a) * 1e12
  let lb = -i(v{$cell}1_b) * 1e12
  let la0 = i(v{$cell}0_a) * 1e12
  let lb0 = i(v{$cell}0_b) * 1e12
  echo "leak_{$cell}_0v8_near_pa = $&la"
  echo "leak_{$cell}_0v8_far_pa = $&lb"
  echo "leak_{$cell}_0v_near_pa = $&la0"
  echo "leak_{$cell}_0v_far_pa = $&lb0"
end

* injected charge and gate charge of the hold switch
* Each figure integrates over the whole run: the gates hold still until 10 ns
* and have settled well before 100 ns.
tran 0.1n 100n
let vsupply = vecmax(v(vdda))
let q = integ(i(vopen_b))
let qinj_far = q[length(q) - 1] * 1e15
let q = integ(i(vopen_a))
let qinj_near = -q[length(q) - 1] * 1e15
let q = integ(i(ven_close))
let c_en = -q[length(q) - 1] / vsupply * 1e15
let q = integ(i(venb_close))
let c_enb = q[length(q) - 1] / vsupply * 1e15
echo "qinj_hold_far_fc = $&qinj_far"
echo "qinj_hold_near_fc = $&qinj_near"
echo "cgate_hold_en_ff = $&c_en"
echo "cgate_hold_enb_ff = $&c_enb"
.endc
.end
