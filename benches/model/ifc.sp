model bench: converter periods at 55 and 550 nA and its trip point

* comparator biased from the bias cell, as in the channel
vdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
iibias vdda ibias 1u
xbias ibias 0 vdda vdda vdda ib_cmp vdda 0 bias
.include $ROOT/benches/levels.spice
xlevels vref vwe 0 levels

* mirror output, converter released at 2 us
.param cur=55n
icur 0 iin {cur}
vrun runs 0 pwl(0 0 1.999u 0 2u {vdd})
rrun runs run 50
xifc iin vref run fout ib_cmp 0 vdda 0 ifc
xdown fout fout_d vddd 0 ls_down
xload q fout_d vddd vddd vddd 0 sg13g2_dfrbpq_1

.control
set num_threads=1
save v(iin) v(fout) v(xifc.cmp) v(vdda)

* the second period, whose ramp starts from a full reset
foreach current 55n 550n
  alterparam cur = $current
  reset
  let tstop = 2e-6 + 3.2 * 5.5e-12 / $current
  tran 1n $&tstop 0 1u
  let half = v(vdda)[1] / 2
  meas tran t1 when v(fout)=$&half rise=1
  meas tran t2 when v(fout)=$&half rise=2
  meas tran trip find v(iin) when v(xifc.cmp)=$&half rise=2
  let period = t2 - t1
  echo "period_$current = $&period" >> ifc.dat
  echo "trip_$current = $&trip" >> ifc.dat
  destroy all
end
.endc
.end
