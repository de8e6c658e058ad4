Gisvane bias loops: AC loop gain of each replica loop inside the whole circuit

* KLU, since the extracted core is simulated finger by finger
.options klu

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vg1 gain1 0 {vdd}
Vg0 gain0 0 {vdd}

* the feed's mode pins, low as in the static mode until the standby case
Vlite feed_lite 0 dc 0
Vlive feed_live 0 dc 0

* 100 Ohm differential source and the PA input
Rs_p in_p 0 50
Rs_n in_n 0 50
Rpa out_p out_n 100
Cpa out_p out_n 200f

* The whole circuit as the top joins it, except that each OTA input is fed
* through a break source from its replica drain.
.include $ROOT/circuits/gisvane.spice
.include $ROOT/circuits/core_wiring.spice
Xlogic en gain1 gain0 0 0 0 grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0
+ keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0
+ bias_en park lite fol_en hand_in hand_out ramp4 ramp3 ramp2 ramp1 ramp0 ready vdd 0 control_static
Xsig in_p in_n out_p out_n bias_en feed_lite feed_lite feed_live grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0
+ keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0
+ vb1c vb2 ct2b vbk ffwd rep1 rep2 vdd1 sense3 feed_tail vdd vdd vdd 0 gisvane_signal
Xb bias_en rep1 rep2 inp1 inp2 vb1 vb2 vb1c ct2b vbk feed_tail ffwd 0 fol_en hand_in hand_out park
+ ramp4 ramp3 ramp2 ramp1 ramp0 vdd 0 gisvane_bias
Vbreak1 inp1 rep1 dc 0 ac 1
Vbreak2 inp2 rep2 dc 0 ac 0
Vbreak3 sense3 vdd1 dc 0 ac 0

.control
* Without the transient fallback a failed operating point aborts the run
* instead of handing a settled transient to the AC analysis.
optran 1 1 1 0 10u 0

op
let vb1_v = v(vb1)
let vb2_v = v(vb2)

* OTA headroom, output branches and tails
let ota1_fold = abs(@n.xb.xota1.xmfold_b.nsg13_lv_pmos[vds]) - abs(@n.xb.xota1.xmfold_b.nsg13_lv_pmos[vdss])
let ota1_pcasc = abs(@n.xb.xota1.xmpc_b.nsg13_lv_pmos[vds]) - abs(@n.xb.xota1.xmpc_b.nsg13_lv_pmos[vdss])
let ota1_ncasc = abs(@n.xb.xota1.xmnc_b.nsg13_lv_nmos[vds]) - abs(@n.xb.xota1.xmnc_b.nsg13_lv_nmos[vdss])
let ota1_mirror = abs(@n.xb.xota1.xmm_b.nsg13_lv_nmos[vds]) - abs(@n.xb.xota1.xmm_b.nsg13_lv_nmos[vdss])
let ota1_tail = abs(@n.xb.xota1.xmtail_b.nsg13_lv_nmos[vds]) - abs(@n.xb.xota1.xmtail_b.nsg13_lv_nmos[vdss])
let headroom1_mv = 1000 * min(min(min(ota1_fold, ota1_pcasc), min(ota1_ncasc, ota1_mirror)), ota1_tail)
let ota2_input = abs(@n.xb.xota2.xmin_b.nsg13_hv_nmos[vds]) - abs(@n.xb.xota2.xmin_b.nsg13_hv_nmos[vdss])
let ota2_load = abs(@n.xb.xota2.xmload_b.nsg13_lv_pmos[vds]) - abs(@n.xb.xota2.xmload_b.nsg13_lv_pmos[vdss])
let ota2_tail = abs(@n.xb.xota2.xmtail_b.nsg13_lv_nmos[vds]) - abs(@n.xb.xota2.xmtail_b.nsg13_lv_nmos[vdss])
let headroom2_mv = 1000 * min(min(ota2_input, ota2_load), ota2_tail)
let feed_pass = abs(@n.xsig.xfeed1.xmpass.nsg13_lv_pmos[vds]) - abs(@n.xsig.xfeed1.xmpass.nsg13_lv_pmos[vdss])
let feed_pair = abs(@n.xsig.xfeed1.xmref.nsg13_lv_nmos[vds]) - abs(@n.xsig.xfeed1.xmref.nsg13_lv_nmos[vdss])
let feed_headroom_mv = 1000 * min(feed_pass, feed_pair)
let vdd1_ratio = v(vdd1) / v(vdd)
let vdd1_full = v(vdd1)
let vdd_v = v(vdd)
set vdd1_full = $&vdd1_full
set vdd_value = $&vdd_v
echo "feed_headroom_mv = $&feed_headroom_mv"
echo "vdd1_ratio = $&vdd1_ratio"
set headroom1 = $&headroom1_mv
set headroom2 = $&headroom2_mv
set vb1 = $&vb1_v
set vb2 = $&vb2_v

* loop 1
ac dec 40 1 1g
let loop1 = -v(rep1) / v(inp1)
let gain1_db = db(loop1)
let phase1_deg = 180 / pi * cph(loop1)
meas ac ugf1 when gain1_db=0 fall=1
meas ac phase1 find phase1_deg when gain1_db=0 fall=1
let pm1_deg = 180 + phase1
let dc1_db = gain1_db[0]
echo "loop1_dc_gain_db = $&dc1_db"
set pm1 = $&pm1_deg

* loop 2
alter vbreak1 acmag = 0
alter vbreak2 acmag = 1
ac dec 40 1 1g
let loop2 = -v(rep2) / v(inp2)
let gain2_db = db(loop2)
let phase2_deg = 180 / pi * cph(loop2)
meas ac ugf2 when gain2_db=0 fall=1
meas ac phase2 find phase2_deg when gain2_db=0 fall=1
let pm2_deg = 180 + phase2
let dc2_db = gain2_db[0]
echo "loop2_dc_gain_db = $&dc2_db"
set pm2 = $&pm2_deg

* stage-1 feed loop
alter vbreak2 acmag = 0
alter vbreak3 acmag = 1
ac dec 40 1 1g
let loop3 = -v(vdd1) / v(sense3)
let gain3_db = db(loop3)
let phase3_deg = 180 / pi * cph(loop3)
meas ac ugf3 when gain3_db=0 fall=1
meas ac phase3 find phase3_deg when gain3_db=0 fall=1
meas ac gain3_10meg find gain3_db at=10e6
let pm3_deg = 180 + phase3
let dc3_db = gain3_db[0]
echo "loop3_dc_gain_db = $&dc3_db"
echo "loop3_ugf_hz = $&ugf3"
set pm3 = $&pm3_deg

* feed loop with stage 1 drawing nothing, as before vb1 is up: loop 1's
* sense is offset so that its OTA pulls vb1 down
alter vbreak3 acmag = 0
alter vbreak1 dc = -0.3
op
let light_load_ma = 1000 * @n.xsig.xfeed1.xmpass.nsg13_lv_pmos[ids]
echo "feed_light_load_ma = $&light_load_ma"
alter vbreak3 acmag = 1
ac dec 40 1 1g
let loop4 = -v(vdd1) / v(sense3)
let gain4_db = db(loop4)
let phase4_deg = 180 / pi * cph(loop4)
meas ac ugf4 when gain4_db=0 fall=1
meas ac phase4 find phase4_deg when gain4_db=0 fall=1
let pm4_deg = 180 + phase4
echo "pm3_light_deg = $&pm4_deg"

* standby: stage 1 still drawing nothing, the feed in its standby setting
alter vbreak3 acmag = 0
alter vlite dc = $vdd_value
op
let standby_pass_ma = 1000 * abs(@n.xsig.xfeed1.xmpass.nsg13_lv_pmos[ids])
let vdd1_shift_mv = 1000 * abs(v(vdd1) - $vdd1_full)
echo "feed_standby_pass_ma = $&standby_pass_ma"
echo "vdd1_shift_mv = $&vdd1_shift_mv"
alter vbreak3 acmag = 1
ac dec 40 1 1g
let loop5 = -v(vdd1) / v(sense3)
let gain5_db = db(loop5)
let phase5_deg = 180 / pi * cph(loop5)
meas ac ugf5 when gain5_db=0 fall=1
meas ac phase5 find phase5_deg when gain5_db=0 fall=1
let pm5_deg = 180 + phase5
echo "pm3_standby_deg = $&pm5_deg"

echo "pm1_deg = $pm1"
echo "pm2_deg = $pm2"
echo "pm3_deg = $pm3"
echo "headroom1_mv = $headroom1"
echo "headroom2_mv = $headroom2"
echo "vb1_v = $vb1"
echo "vb2_v = $vb2"
.endc
.end
