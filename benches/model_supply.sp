Gisvane model fit: the gain's supply sensitivity through each bias node, and each node's ripple against frequency

* measure/model_bench.py writes includes.spice (models, cells and the top) and
* runs this deck in its own folder
.include includes.spice

* 1 TOhm from every node to ground, without which the operating point after
* an alter of vdd can fail gmin and source stepping and fall back to a transient
.options klu rshunt=1e12

Vdd vdd 0 dc {vdd} ac 0
Ven en 0 {vdd}
Vg1 gain1 0 {vdd}
Vg0 gain0 0 {vdd}

* the chain at code 3, as on the sparam bench, in its two halves so that the
* bias nodes are nets of the deck
V1 in_p in_n dc 0 ac 1 portnum 1 z0 100
V2 out_p out_n dc 0 ac 1 portnum 2 z0 100
Cpa out_p out_n 200f
Xlogic en gain1 gain0 0 0 0 grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0
+ keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0
+ bias_en park lite fol_en hand_in hand_out ramp4 ramp3 ramp2 ramp1 ramp0 ready vdd 0 control_static
Xsig in_p in_n out_p out_n bias_en lite ready fol_en grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0
+ keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0
+ vb1c vb2 ct2b vbk ffwd rep1 rep2 vdd1 vdd1 feed_tail vdd vdd vdd 0 gisvane_signal
Xb bias_en rep1 rep2 rep1 rep2 vb1 vb2 vb1c ct2b vbk feed_tail ffwd 0 fol_en hand_in hand_out park
+ ramp4 ramp3 ramp2 ramp1 ramp0 vdd 0 gisvane_bias

* Each bias node can be held by a source through Rhold. The resistors start
* at 1 TOhm, which leaves the nodes free, and drop to 1 mOhm to hold them.
Vhold_vdd1 hold_vdd1 0 0
Vhold_vb1 hold_vb1 0 0
Vhold_vb2 hold_vb2 0 0
Rhold_vdd1 hold_vdd1 vdd1 1e12
Rhold_vb1 hold_vb1 vb1 1e12
Rhold_vb2 hold_vb2 vb2 1e12

.control
set wr_singlescale
set wr_vecnames
op
let vnominal = v(vdd)
set vnominal = $&vnominal
let vdd1_op = v(vdd1)
let vb1_op = v(vb1)
let vb2_op = v(vb2)
set vdd1_op = $&vdd1_op
set vb1_op = $&vb1_op
set vb2_op = $&vb2_op

* ripple on each node for 1 V on vdd, every node free
alter @v1[acmag] = 0
alter @v2[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 10 1g
wrdata ripple.txt v(vdd1) v(vb1) v(vb2)
alter @vdd[acmag] = 0
alter @v1[acmag] = 1
alter @v2[acmag] = 1

* the chain with every node free, then with every node held at its
* operating point, which must give the same gain
sp lin 3 2.42g 2.46g
wrdata chain_free.txt S_1_1 S_1_2 S_2_1 S_2_2
alter vhold_vdd1 dc = $vdd1_op
alter vhold_vb1 dc = $vb1_op
alter vhold_vb2 dc = $vb2_op
alter rhold_vdd1 = 1e-3
alter rhold_vb1 = 1e-3
alter rhold_vb2 = 1e-3
sp lin 3 2.42g 2.46g
wrdata chain_held.txt S_1_1 S_1_2 S_2_1 S_2_2

* vdd, then each node, moved by vstep with the others held
set vstep = 0.01
foreach node 0 1 2 3
  foreach side -1 1
    if $side < 0
      set edge = low
    else
      set edge = high
    end
    if $node = 0
      set name = vdd
      let vnew = $vnominal + $side * $vstep
      set vset = "$&vnew"
      alter vdd dc = $vset
      alter ven dc = $vset
      alter vg1 dc = $vset
      alter vg0 dc = $vset
    end
    if $node = 1
      set name = vdd1
      let vnew = $vdd1_op + $side * $vstep
      set vset = "$&vnew"
      alter vhold_vdd1 dc = $vset
    end
    if $node = 2
      set name = vb1
      let vnew = $vb1_op + $side * $vstep
      set vset = "$&vnew"
      alter vhold_vb1 dc = $vset
    end
    if $node = 3
      set name = vb2
      let vnew = $vb2_op + $side * $vstep
      set vset = "$&vnew"
      alter vhold_vb2 dc = $vset
    end
    sp lin 3 2.42g 2.46g
    wrdata chain_{$name}_{$edge}.txt S_1_1 S_1_2 S_2_1 S_2_2
    echo "$vset" > step_{$name}_{$edge}.txt
  end
  alter vdd dc = $vnominal
  alter ven dc = $vnominal
  alter vg1 dc = $vnominal
  alter vg0 dc = $vnominal
  alter vhold_vdd1 dc = $vdd1_op
  alter vhold_vb1 dc = $vb1_op
  alter vhold_vb2 dc = $vb2_op
end
.endc
.end
