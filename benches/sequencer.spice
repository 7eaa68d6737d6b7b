* Sequencer in Icarus through d_cosim, with 1.2 V bridges

* clk is a digital node straight from the bench's clock generator: it loads nothing
* analog, and an analog pulse through a bridge would only add two breakpoints a cycle.
* The other inputs and the outputs are 1.2 V analog nets. The outputs leave through
* 50 Ohm, as a standard-cell output would drive the channel's buffers.
.subckt sequencer_cosim clk rst_n pd_req chan1 chan0 scan
+ gate3 gate2 gate1 gate0 settle7 settle6 settle5 settle4 settle3 settle2 settle1 settle0
+ unit1 unit0 fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink valid vssa start=1 handover=30u run_until=1

aadc [rst_n pd_req chan1 chan0 scan gate3 gate2 gate1 gate0
+ settle7 settle6 settle5 settle4 settle3 settle2 settle1 settle0 unit1 unit0 fout]
+ [d_rst_n d_pd_req d_chan1 d_chan0 d_scan d_gate3 d_gate2 d_gate1 d_gate0
+ d_settle7 d_settle6 d_settle5 d_settle4 d_settle3 d_settle2 d_settle1 d_settle0
+ d_unit1 d_unit0 d_fout] adc
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n)

* outputs in port order, vectors most significant bit first
acosim [clk d_rst_n d_pd_req d_chan1 d_chan0 d_scan d_gate3 d_gate2 d_gate1 d_gate0
+ d_settle7 d_settle6 d_settle5 d_settle4 d_settle3 d_settle2 d_settle1 d_settle0
+ d_unit1 d_unit0 d_fout]
+ [d_sel3 d_sel2 d_sel1 d_hold3 d_hold2 d_hold1 d_park d_on d_run d_sink
+ d_c23 d_c22 d_c21 d_c20 d_c19 d_c18 d_c17 d_c16 d_c15 d_c14 d_c13 d_c12
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_rc1 d_rc0 d_valid d_busy d_timeout d_overrange] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1n

adac [d_sel1 d_sel2 d_sel3 d_hold1 d_hold2 d_hold3 d_park d_on d_run d_sink]
+ [o_sel1 o_sel2 o_sel3 o_hold1 o_hold2 o_hold3 o_park o_on o_run o_sink] dac
* 20 ns edges: the channel's own buffers square them up. With 1 ns edges ngspice
* stopped at the wake after a long power-down at ss and ff.
.model dac dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=20n t_fall=20n)

* valid goes to the bench alone
avalid [d_valid] [o_valid] dac
rvalid o_valid valid 50

* The channel's operating point is found with the static levels of an active channel
* reading electrode "start", converter in reset. Those levels drive the pins until
* "handover", when the sequencer has woken the channel into the same switch state, and
* the sequencer's own outputs take over in 1 ns.
vstatic static vssa pwl(0 1 {handover} 1 {handover + 1n} 0)

* A bench that has what it needs from the converter can hold it in reset from
* "run_until" on, to save simulating its edges.
vrunning running vssa pwl(0 1 {run_until} 1 {run_until + 1n} 0)
bsel1 m_sel1 vssa v = v(o_sel1) + ({vddd * (start == 1)} - v(o_sel1)) * v(static)
bsel2 m_sel2 vssa v = v(o_sel2) + ({vddd * (start == 2)} - v(o_sel2)) * v(static)
bsel3 m_sel3 vssa v = v(o_sel3) + ({vddd * (start == 3)} - v(o_sel3)) * v(static)
bhold1 m_hold1 vssa v = v(o_hold1) + ({vddd * (1 - (start == 1))} - v(o_hold1)) * v(static)
bhold2 m_hold2 vssa v = v(o_hold2) + ({vddd * (1 - (start == 2))} - v(o_hold2)) * v(static)
bhold3 m_hold3 vssa v = v(o_hold3) + ({vddd * (1 - (start == 3))} - v(o_hold3)) * v(static)
bpark m_park vssa v = v(o_park) * (1 - v(static))
bon m_on vssa v = v(o_on) + ({vddd} - v(o_on)) * v(static)
brun m_run vssa v = v(o_run) * (1 - v(static)) * v(running)
bsink m_sink vssa v = v(o_sink) * (1 - v(static))

rsel1 m_sel1 sel1 50
rsel2 m_sel2 sel2 50
rsel3 m_sel3 sel3 50
rhold1 m_hold1 hold1 50
rhold2 m_hold2 hold2 50
rhold3 m_hold3 hold3 50
rpark m_park park 50
ron m_on on 50
rrun m_run run 50
rsink m_sink sink 50
.ends sequencer_cosim
