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
.endc
.end
