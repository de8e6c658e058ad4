Gisvane model fit: both blocks' two-ports and the chain's S21 at 2.44 GHz for every code

* measure/model_bench.py writes includes.spice (models, cells, the top and its
* copy split at the stage-2 gates) and runs this deck in its own folder
.include includes.spice

* 1 TOhm from every node to ground, without which the operating point after
* an alter of vdd can fail gmin and source stepping and fall back to a transient
.options klu rshunt=1e12
.csparam supply_low = {supply_low}
.csparam supply_high = {supply_high}

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vg1 gain1 0 {vdd}
Vg0 gain0 0 {vdd}

* the chain, as on the sparam bench
V1 in_p in_n dc 0 ac 1 portnum 1 z0 100
V2 out_p out_n dc 0 ac 1 portnum 2 z0 100
Cpa out_p out_n 200f
X1 in_p in_n out_p out_n en gain1 gain0 0 0 0 vdd 0 gisvane_static

* The same circuit split at the stage-2 gates, with a port on each side. The
* two sides stay joined at dc through 1 H, so the bias does not move.
V3 sin_p sin_n dc 0 ac 1 portnum 3 z0 100
V4 sg2_p sg2_n dc 0 ac 1 portnum 4 z0 100
V5 sg2c_p sg2c_n dc 0 ac 1 portnum 5 z0 100
V6 sout_p sout_n dc 0 ac 1 portnum 6 z0 100
Cspa sout_p sout_n 200f
X2 sin_p sin_n sout_p sout_n en gain1 gain0 0 0 0 vdd 0 sg2_p sg2_n sg2c_p sg2c_n gisvane_static_split

.control
set wr_singlescale
set wr_vecnames
set vlow = "$&supply_low"
set vhigh = "$&supply_high"
op
let vnominal = v(vdd)
set vnominal = $&vnominal

* stage currents of the chain at code 3, from its transformer primaries
let stage1 = l.x1.xsignal.xt1.lpb#branch - l.x1.xsignal.xt1.lpa#branch
let stage2 = l.x1.xsignal.xt2.lpb#branch - l.x1.xsignal.xt2.lpa#branch
echo "$&stage1 $&stage2" > currents.txt
set vstep = 0.02

* every code at the corner's supply
foreach code 0 1 2 3
  if $code = 0
    alter vg1 dc = 0
    alter vg0 dc = 0
    set portfile = ports_code0.txt
  end
  if $code = 1
    alter vg1 dc = 0
    alter vg0 dc = $vnominal
    set portfile = ports_code1.txt
  end
  if $code = 2
    alter vg1 dc = $vnominal
    alter vg0 dc = 0
    set portfile = ports_code2.txt
  end
  if $code = 3
    alter vg1 dc = $vnominal
    alter vg0 dc = $vnominal
    set portfile = ports_code3.txt
  end
  sp lin 3 2.42g 2.46g
  wrdata $portfile S_1_1 S_1_2 S_2_1 S_2_2 S_3_3 S_3_4 S_4_3 S_4_4 S_5_5 S_5_6 S_6_5 S_6_6 S_5_3 S_6_3 S_5_4 S_6_4
end

* supply sensitivity at code 3, every pin moved with vdd
foreach side -1 1
  let vnew = $vnominal + $side * $vstep
  if $side < 0
    set chainfile = chain_vdd_low.txt
    set vddfile = vdd_low.txt
  else
    set chainfile = chain_vdd_high.txt
    set vddfile = vdd_high.txt
  end
  set vset = "$&vnew"
  alter vdd dc = $vset
  alter ven dc = $vset
  alter vg1 dc = $vset
  alter vg0 dc = $vset
  sp lin 3 2.42g 2.46g
  wrdata $chainfile S_1_1 S_1_2 S_2_1 S_2_2
  echo "$vset" > $vddfile
end

* code 3 at both ends of the supply range, which the fit does not use
foreach side -1 1
  if $side < 0
    set vset = $vlow
    set chainfile = chain_range_low.txt
    set vddfile = vdd_range_low.txt
  else
    set vset = $vhigh
    set chainfile = chain_range_high.txt
    set vddfile = vdd_range_high.txt
  end
  alter vdd dc = $vset
  alter ven dc = $vset
  alter vg1 dc = $vset
  alter vg0 dc = $vset
  sp lin 3 2.42g 2.46g
  wrdata $chainfile S_1_1 S_1_2 S_2_1 S_2_2
  echo "$vset" > $vddfile
end
.endc
.end
