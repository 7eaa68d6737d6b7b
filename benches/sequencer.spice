* Sequencer in Icarus through d_cosim, with 1.2 V bridges

* Inputs and outputs are 1.2 V analog nets. The outputs leave through 50 Ohm, as a
* standard-cell output would drive the channel's buffers.
.subckt sequencer_cosim clk rst_n pd_req chan1 chan0 scan
+ gate3 gate2 gate1 gate0 settle7 settle6 settle5 settle4 settle3 settle2 settle1 settle0
+ unit1 unit0 fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vssa

aadc [clk rst_n pd_req chan1 chan0 scan gate3 gate2 gate1 gate0
+ settle7 settle6 settle5 settle4 settle3 settle2 settle1 settle0 unit1 unit0 fout]
+ [d_clk d_rst_n d_pd_req d_chan1 d_chan0 d_scan d_gate3 d_gate2 d_gate1 d_gate0
+ d_settle7 d_settle6 d_settle5 d_settle4 d_settle3 d_settle2 d_settle1 d_settle0
+ d_unit1 d_unit0 d_fout] adc
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n)

* outputs in port order, vectors most significant bit first
acosim [d_clk d_rst_n d_pd_req d_chan1 d_chan0 d_scan d_gate3 d_gate2 d_gate1 d_gate0
+ d_settle7 d_settle6 d_settle5 d_settle4 d_settle3 d_settle2 d_settle1 d_settle0
+ d_unit1 d_unit0 d_fout]
+ [d_sel3 d_sel2 d_sel1 d_hold3 d_hold2 d_hold1 d_park d_on d_run d_sink
+ d_c23 d_c22 d_c21 d_c20 d_c19 d_c18 d_c17 d_c16 d_c15 d_c14 d_c13 d_c12
+ d_c11 d_c10 d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_rc1 d_rc0 d_valid d_busy d_timeout d_overrange] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1n

adac [d_sel1 d_sel2 d_sel3 d_hold1 d_hold2 d_hold3 d_park d_on d_run d_sink]
+ [o_sel1 o_sel2 o_sel3 o_hold1 o_hold2 o_hold3 o_park o_on o_run o_sink] dac
.model dac dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise=1n t_fall=1n)

rsel1 o_sel1 sel1 50
rsel2 o_sel2 sel2 50
rsel3 o_sel3 sel3 50
rhold1 o_hold1 hold1 50
rhold2 o_hold2 hold2 50
rhold3 o_hold3 hold3 50
rpark o_park park 50
ron o_on on 50
rrun o_run run 50
rsink o_sink sink 50
.ends sequencer_cosim
