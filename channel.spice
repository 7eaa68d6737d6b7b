* maumuxstat channel top

* The core brings the regulators' sense inputs out (rsense, hsense) so that the loop
* bench can open them with a probe. The product joins them to their buses in channel.
.subckt channel_core we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink
+ sbus rsense hbus hsense vdda vssa vddd

* logic drivers
xbsel1 sel1_b sel1 vddd vssa sg13g2_buf_1
xbsel2 sel2_b sel2 vddd vssa sg13g2_buf_1
xbsel3 sel3_b sel3 vddd vssa sg13g2_buf_1
xbhold1 hold1_b hold1 vddd vssa sg13g2_buf_1
xbhold2 hold2_b hold2 vddd vssa sg13g2_buf_1
xbhold3 hold3_b hold3 vddd vssa sg13g2_buf_1
xbpark park_b park vddd vssa sg13g2_buf_1
xbon on_b on vddd vssa sg13g2_buf_1
xbrun run_b run vddd vssa sg13g2_buf_1
xbsink sink_b sink vddd vssa sg13g2_buf_1

* level shifters, forced to the safe state while vddd is absent
xok vddd ok vdda vssa vddd_ok
xlsel1 sel1_b sel1_h sel1_hb ok vddd vdda vssa ls_up
xlsel2 sel2_b sel2_h sel2_hb ok vddd vdda vssa ls_up
xlsel3 sel3_b sel3_h sel3_hb ok vddd vdda vssa ls_up
xlhold1 hold1_b hold1_h hold1_hb ok vddd vdda vssa ls_up
xlhold2 hold2_b hold2_h hold2_hb ok vddd vdda vssa ls_up
xlhold3 hold3_b hold3_h hold3_hb ok vddd vdda vssa ls_up
xlpark park_b park_h park_hb ok vddd vdda vssa ls_up
xlon on_b on_h pd_h ok vddd vdda vssa ls_up
xlrun run_b run_h run_hb ok vddd vdda vssa ls_up
xlsink sink_b sink_h sink_hb ok vddd vdda vssa ls_up

* bias and control amplifier
xbias ibias pd_h ib_ca ib_rd ib_hd ib_cmp vdda vssa bias
xca vref re ce ib_ca pd_h vdda vssa ca

* readout core: regulator, pass and mirror, drawn as one cell
xreadout vwe rsense fbus cint sink_h ib_rd pd_h vdda vssa readout

* hold regulator; its sink is allowed whenever the channel is on
xpasshd gate_hd vdda hbus det_hd pass_hold
xreghd vwe hsense gate_hd hbus on_h det_hd ib_hd pd_h vdda vssa we_reg

* park joins the sense bus to the force bus while no electrode is selected
xpark sbus fbus park_h park_hb vdda vssa tgate_min

* electrode switches: force, sense, hold
xforce1 fbus we1 sel1_h sel1_hb vdda vssa tgate_force
xsense1 sbus we1 sel1_h sel1_hb vdda vssa tgate_min
xhold1 hbus we1 hold1_h hold1_hb vdda vssa tgate_hold

xforce2 fbus we2 sel2_h sel2_hb vdda vssa tgate_force
xsense2 sbus we2 sel2_h sel2_hb vdda vssa tgate_min
xhold2 hbus we2 hold2_h hold2_hb vdda vssa tgate_hold

xforce3 fbus we3 sel3_h sel3_hb vdda vssa tgate_force
xsense3 sbus we3 sel3_h sel3_hb vdda vssa tgate_min
xhold3 hbus we3 hold3_h hold3_hb vdda vssa tgate_hold

* converter
xifc cint vref run_h fout_h ib_cmp pd_h vdda vssa ifc
xdown fout_h fout vddd vssa ls_down

* estimated wire loads, 0.1 fF/um, removed once the channel is drawn
cwfbus fbus vssa 60f
cwsbus sbus vssa 60f
cwhbus hbus vssa 60f
cwwe1 we1 vssa 30f
cwwe2 we2 vssa 30f
cwwe3 we3 vssa 30f
cwcint cint vssa 20f
cwrsense rsense vssa 10f
cwhsense hsense vssa 10f
cwgatehd gate_hd vssa 10f
cwok ok vssa 40f
cwpd pd_h vssa 40f
.ends channel_core

.subckt channel we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink vdda vssa vddd
xcore we1 we2 we3 re ce vref vwe ibias fout
+ sel1 sel2 sel3 hold1 hold2 hold3 park on run sink
+ sbus sbus hbus hbus vdda vssa vddd channel_core
.ends channel
