ca_loop: control amplifier loop gain through the electrode cell, and a large reference step

* supplies and bias
vdda vdda 0 {vdd}
vssa vssa 0 0
ibias ib vssa 1u
vpd pd 0 0

* reference level with its source resistance
vref vr 0 dc 0.8 pwl(0 0.8 1m 0.8 1.001m 0.82 4m 0.82 4.001m 0.8)
rref vr inp 1k

* loop break at the inverting input: inn = re + vbreak
xca inp inn out ib pd vdda vssa ca
vbreak inn re dc 0 ac 1
vce out ce 0

* counter electrode
cpadc ce vssa 10p
cdlc ce dlc 12u
rfc ce dlc 100k
rsc dlc sol 190

* reference electrode
rr re dlr 10k
rsr dlr sol 190
cpadr re vssa 10p

* working electrodes, held at the WE level as the regulators hold them
rs1 sol dl1 190
cdl1 dl1 we1 1.2u
rw1 dl1 we1 1meg
cpad1 we1 vssa 10p
rh1 we1 vwe 10
rs2 sol dl2 190
cdl2 dl2 we2 1.2u
rw2 dl2 we2 1meg
cpad2 we2 vssa 10p
rh2 we2 vwe 10
rs3 sol dl3 190
cdl3 dl3 we3 1.2u
rw3 dl3 we3 1meg
cpad3 we3 vssa 10p
rh3 we3 vwe 10
vwe vwe 0 1.35

.control
set num_threads=1
save re inn out ce sol vce#branch vdda#branch

* loop gain at each cell case
foreach rw 1meg 110meg
  foreach cdl 12u 1200n
    alter rw1 = $rw
    alter rw2 = $rw
    alter rw3 = $rw
    alter cdlc = $cdl
    ac dec 40 0.1 100meg
    let t = -v(re)/v(inn)
    let tdb = db(t)
    let tph = 180/pi*cph(t)
    let f = real(frequency)
    let n = length(f)
    let fc = 0
    let pm = 0
    let gm = 0
    let pmlow = 360
    let k = 1
    while k < n
      if (tdb[k-1] >= 0) and (tdb[k] < 0)
        let fc = f[k-1] + (f[k] - f[k-1]) * tdb[k-1] / (tdb[k-1] - tdb[k])
        let pm = 180 + tph[k-1] + (tph[k] - tph[k-1]) * tdb[k-1] / (tdb[k-1] - tdb[k])
      end
      let k = k + 1
    end
    let k = 1
    while k < n
      if (f[k] < fc) and (180 + tph[k] < pmlow)
        let pmlow = 180 + tph[k]
      end
      if (f[k] > fc) and (tph[k-1] > -180) and (tph[k] <= -180) and (gm eq 0)
        let gm = -tdb[k]
      end
      let k = k + 1
    end
    echo "fc_hz_{$rw}_{$cdl} = $&fc"
    echo "pm_deg_{$rw}_{$cdl} = $&pm"
    echo "pm_below_fc_deg_{$rw}_{$cdl} = $&pmlow"
    echo "gm_db_{$rw}_{$cdl} = $&gm"
    destroy all
  end
end

* reference step of 20 mV up and down at 1 Mohm and 12 uF
alter rw1 = 1meg
alter rw2 = 1meg
alter rw3 = 1meg
alter cdlc = 12u
tran 2u 7m
meas tran peak_source_a max vce#branch from=0.9m to=7m
meas tran peak_sink_a min vce#branch from=0.9m to=7m
meas tran re_up_v find v(re) at=3.9m
meas tran re_down_v find v(re) at=6.9m
let iout_src_ua = peak_source_a * 1e6
let iout_snk_ua = -peak_sink_a * 1e6
let re_up_err_mv = (re_up_v - 0.82) * 1e3
let re_down_err_mv = (re_down_v - 0.8) * 1e3
echo "iout_source_ua = $&iout_src_ua"
echo "iout_sink_ua = $&iout_snk_ua"
echo "re_error_up_mv = $&re_up_err_mv"
echo "re_error_down_mv = $&re_down_err_mv"
.endc
.end
