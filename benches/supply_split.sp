Gisvane supply tone split by path: 10 mV at 10 MHz on one supply path at a time, 0 dBm output

.options reltol=1e-4 klu

* one pin for each supply path; path selects the pin that carries the tone from 10 ns
.param path=0
Vrest vdd 0 dc {vdd} sin({vdd} {path == 1 ? 0.01 : 0} 10meg 10n)
Vs1 vdd_s1 0 dc {vdd} sin({vdd} {path == 2 ? 0.01 : 0} 10meg 10n)
Vs2 vdd_s2 0 dc {vdd} sin({vdd} {path == 3 ? 0.01 : 0} 10meg 10n)
Vbias vdd_b 0 dc {vdd} sin({vdd} {path == 4 ? 0.01 : 0} 10meg 10n)
Ven en 0 {vdd}
Vg1 gain1 0 {vdd}
Vg0 gain0 0 {vdd}

* 100 Ohm differential source, first set for about -17 dBm available
.param emf=60m
Vs_p src_p 0 dc 0 sin(0 {emf} 2.44g)
Vs_n src_n 0 dc 0 sin(0 {-emf} 2.44g)
Rs_p src_p in_p 50
Rs_n src_n in_n 50

* PA input
Rpa out_p out_n 100
Cpa out_p out_n 200f

* the two halves of the top, each supply path on its own pin
.include $ROOT/circuits/gisvane.spice
.include $ROOT/circuits/core_wiring.spice
Xlogic en gain1 gain0 0 0 0 grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0
+ keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0
+ bias_en park lite fol_en hand_in hand_out ramp4 ramp3 ramp2 ramp1 ramp0 ready vdd 0 control_static
Xsig in_p in_n out_p out_n bias_en lite ready fol_en grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0
+ keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0
+ vb1c vb2 ct2b vbk ffwd rep1 rep2 vdd1 vdd1 feed_tail vdd vdd_s1 vdd_s2 0 gisvane_signal
Xb bias_en rep1 rep2 rep1 rep2 vb1 vb2 vb1c ct2b vbk feed_tail ffwd 0 fol_en hand_in hand_out park
+ ramp4 ramp3 ramp2 ramp1 ramp0 vdd_b 0 gisvane_bias

.control
set wr_singlescale
set wr_vecnames
save out_p out_n
set emf = 60m
let period = 1 / 2.44e9
let max_step = period / 30

* levelling, as in the supply-tone deck
let t_stop = 12e-9
let t_start = t_stop - 16 * period
foreach pass 1 2
  tran $&max_step $&t_stop 0 $&max_step
  let vout = v(out_p) - v(out_n)
  let vin_phase = vout * cos(2 * pi * 2.44e9 * time)
  let quad_phase = vout * sin(2 * pi * 2.44e9 * time)
  meas tran in_part integ vin_phase from=$&t_start to=$&t_stop
  meas tran quad_part integ quad_phase from=$&t_start to=$&t_stop
  let amplitude = 2 * sqrt(in_part^2 + quad_part^2) / (t_stop - t_start)
  let level_dbm = 10 * log10(amplitude^2 / 200 / 1e-3)
  let new_emf = $emf * 10^(-level_dbm / 20)
  echo "levelling pass $pass: emf $emf V gives $&level_dbm dBm"
  set emf = $&new_emf
  alterparam emf = $emf
  reset
end

* one tone period after 10 ns of settling on each path: rest (logic and
* decoupling), stage-1 feed, output centre tap, bias
foreach tone_path 1 2 3 4
  alterparam path = $tone_path
  reset
  tran $&max_step 110n 0 $&max_step
  wrdata split_path$tone_path v(out_p) v(out_n)
end
echo "10e-9 110e-9" > window.txt
.endc
.end
