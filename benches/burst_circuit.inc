* Gisvane burst benches: the amplifier's two halves with the control logic in Icarus
* The deck gives the d_cosim model, named logic, with the path of the compiled netlist.

.include $ROOT/circuits/gisvane.spice
.include $ROOT/circuits/core_wiring.spice
* control logic: the synthesised netlist on the kit's cell models, run in Icarus
* beside the analog circuit (ngspice's d_cosim). The bridges switch at vdd/2 with
* no undefined band, which would add clock edges, and each output drives the
* analog blocks through a kit buffer on transistors.
* The logic draws no current from vdd here; it is about 17 uA in warm at typical.
Aadc [en gain1 gain0 burst tx clk]
+ [d_en d_gain1 d_gain0 d_burst d_tx d_clk] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2})
Alogic [d_en d_gain1 d_gain0 d_burst d_tx d_clk]
+ [q_grp_on3 q_grp_on2 q_grp_on1 q_grp_on0 q_grp_off3 q_grp_off2 q_grp_off1
+ q_grp_off0 q_keep_on3 q_keep_on2 q_keep_on1 q_keep_on0 q_keep_off3 q_keep_off2
+ q_keep_off1 q_keep_off0 q_bias_en q_park q_lite q_fol_en q_hand_in
+ q_hand_out q_ramp4 q_ramp3 q_ramp2 q_ramp1 q_ramp0 q_ready] logic
* Each bridge output holds the en-low value of its signal until the logic has
* first run, so that the operating point is the off state.
Adac0 [q_grp_on3 q_grp_on2 q_grp_on1 q_grp_on0 q_keep_off3 q_keep_off2 q_keep_off1
+ q_keep_off0 q_bias_en q_park q_lite q_fol_en q_ramp4 q_ramp3
+ q_ramp2 q_ramp1 q_ramp0 q_ready]
+ [l_grp_on3 l_grp_on2 l_grp_on1 l_grp_on0 l_keep_off3 l_keep_off2 l_keep_off1
+ l_keep_off0 l_bias_en l_park l_lite l_fol_en l_ramp4 l_ramp3
+ l_ramp2 l_ramp1 l_ramp0 l_ready] dac0
Adac1 [q_grp_off3 q_grp_off2 q_grp_off1 q_grp_off0 q_keep_on3 q_keep_on2 q_keep_on1
+ q_keep_on0 q_hand_in q_hand_out]
+ [l_grp_off3 l_grp_off2 l_grp_off1 l_grp_off0 l_keep_on3 l_keep_on2 l_keep_on1
+ l_keep_on0 l_hand_in l_hand_out] dac1
.model dac0 dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=0.2n t_fall=0.2n)
.model dac1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd} t_rise=0.2n t_fall=0.2n)
Xbuf_grp_on3 grp_on3 l_grp_on3 vdd 0 sg13g2_buf_1
Xbuf_grp_on2 grp_on2 l_grp_on2 vdd 0 sg13g2_buf_1
Xbuf_grp_on1 grp_on1 l_grp_on1 vdd 0 sg13g2_buf_1
Xbuf_grp_on0 grp_on0 l_grp_on0 vdd 0 sg13g2_buf_1
Xbuf_grp_off3 grp_off3 l_grp_off3 vdd 0 sg13g2_buf_1
Xbuf_grp_off2 grp_off2 l_grp_off2 vdd 0 sg13g2_buf_1
Xbuf_grp_off1 grp_off1 l_grp_off1 vdd 0 sg13g2_buf_1
Xbuf_grp_off0 grp_off0 l_grp_off0 vdd 0 sg13g2_buf_1
Xbuf_keep_on3 keep_on3 l_keep_on3 vdd 0 sg13g2_buf_1
Xbuf_keep_on2 keep_on2 l_keep_on2 vdd 0 sg13g2_buf_1
Xbuf_keep_on1 keep_on1 l_keep_on1 vdd 0 sg13g2_buf_1
Xbuf_keep_on0 keep_on0 l_keep_on0 vdd 0 sg13g2_buf_1
Xbuf_keep_off3 keep_off3 l_keep_off3 vdd 0 sg13g2_buf_1
Xbuf_keep_off2 keep_off2 l_keep_off2 vdd 0 sg13g2_buf_1
Xbuf_keep_off1 keep_off1 l_keep_off1 vdd 0 sg13g2_buf_1
Xbuf_keep_off0 keep_off0 l_keep_off0 vdd 0 sg13g2_buf_1
Xbuf_bias_en bias_en l_bias_en vdd 0 sg13g2_buf_1
Xbuf_park park l_park vdd 0 sg13g2_buf_1
Xbuf_lite lite l_lite vdd 0 sg13g2_buf_1
Xbuf_fol_en fol_en l_fol_en vdd 0 sg13g2_buf_1
Xbuf_hand_in hand_in l_hand_in vdd 0 sg13g2_buf_1
Xbuf_hand_out hand_out l_hand_out vdd 0 sg13g2_buf_1
Xbuf_ramp4 ramp4 l_ramp4 vdd 0 sg13g2_buf_1
Xbuf_ramp3 ramp3 l_ramp3 vdd 0 sg13g2_buf_1
Xbuf_ramp2 ramp2 l_ramp2 vdd 0 sg13g2_buf_1
Xbuf_ramp1 ramp1 l_ramp1 vdd 0 sg13g2_buf_1
Xbuf_ramp0 ramp0 l_ramp0 vdd 0 sg13g2_buf_1
Xbuf_ready ready l_ready vdd 0 sg13g2_buf_1

* the amplifier's two halves, as the top joins them
Xsignal in_p in_n out_p out_n bias_en lite ready fol_en grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0
+ keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0
+ vb1c vb2 ct2b vbk ffwd rep1 rep2 vdd1 vdd1 feed_tail vdd vdd vdd 0 gisvane_signal
Xbias bias_en rep1 rep2 rep1 rep2 vb1 vb2 vb1c ct2b vbk feed_tail ffwd burst fol_en hand_in hand_out park
+ ramp4 ramp3 ramp2 ramp1 ramp0 vdd 0 gisvane_bias
