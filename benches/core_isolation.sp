Gisvane reverse isolation in band at every gain code (the core's own bench)

* The core's sign-off judges one figure, |S12| from 2.4 to 2.5 GHz over the
* codes, on Magic's netlist with a device for every finger. The sparam bench
* sweeps 0.1 to 10 GHz for stability and the common mode as well, which on
* that netlist, beside the whole circuit's sign-off, did not end within 30
* minutes a corner; here only the band is swept, at 5 MHz steps against the
* sparam bench's 20 MHz.
.options klu

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vg1 gain1 0 {vdd}
Vg0 gain0 0 {vdd}

* 100 Ohm differential ports, PA capacitance at the output
V1 in_p in_n dc 0 ac 1 portnum 1 z0 100
V2 out_p out_n dc 0 ac 1 portnum 2 z0 100
Cpa out_p out_n 200f

.include $ROOT/circuits/gisvane.spice
.include $ROOT/circuits/core_wiring.spice
X1 in_p in_n out_p out_n en gain1 gain0 0 0 0 vdd 0 gisvane_static

.control
set wr_singlescale
set wr_vecnames
op
let vhigh = v(vdd)
set vhigh = $&vhigh
foreach code 0 1 2 3
  if $code = 0
    alter vg1 dc = 0
    alter vg0 dc = 0
    set s2pfile = sparam_code0.s2p
  end
  if $code = 1
    alter vg1 dc = 0
    alter vg0 dc = $vhigh
    set s2pfile = sparam_code1.s2p
  end
  if $code = 2
    alter vg1 dc = $vhigh
    alter vg0 dc = 0
    set s2pfile = sparam_code2.s2p
  end
  if $code = 3
    alter vg1 dc = $vhigh
    alter vg0 dc = $vhigh
    set s2pfile = sparam_code3.s2p
  end
  sp lin 21 2.4g 2.5g
  let Rbase = 100
  wrs2p $s2pfile
end
.endc
.end
