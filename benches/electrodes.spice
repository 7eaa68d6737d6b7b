* Three-electrode cell for the benches

.subckt electrodes we1 we2 we3 re ce dl1 dl2 dl3 vssa rw1=1meg rw2=1meg rw3=1meg cdl_ce=12u
+ step2=0 step2_at=1

* working electrodes
cpad1 we1 vssa 10p
cdl1 we1 dl1 1.2u
rw1 we1 dl1 {rw1}
rs1 dl1 sol 190

cpad2 we2 vssa 10p
* WE2's double layer can step by step2 at step2_at, as an electrode that arrives
* away from the readout's level
cdl2 we2 dx2 1.2u
vdl2 dx2 dl2 pwl(0 0 {step2_at} 0 {step2_at + 100n} {step2})
rw2 we2 dl2 {rw2}
rs2 dl2 sol 190

cpad3 we3 vssa 10p
cdl3 we3 dl3 1.2u
rw3 we3 dl3 {rw3}
rs3 dl3 sol 190

* counter
cpadc ce vssa 10p
cdlc ce dlc {cdl_ce}
rfc ce dlc 100k
rsc dlc sol 190

* reference draws no current
cpadr re vssa 10p
rr re dlr 10k
rsr dlr sol 190

.ends electrodes
