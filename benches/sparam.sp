Gisvane S-parameters and common-mode damping at every gain code

* KLU, since the extracted core is simulated finger by finger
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

* common-mode current into both stage-2 gates, off during the S-parameter sweep
Icm_p 0 x1.xsignal.g2_p dc 0 ac 0
Icm_n 0 x1.xsignal.g2_n dc 0 ac 0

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
    set cmfile = cm_code0.txt
  end
  if $code = 1
    alter vg1 dc = 0
    alter vg0 dc = $vhigh
    set s2pfile = sparam_code1.s2p
    set cmfile = cm_code1.txt
  end
  if $code = 2
    alter vg1 dc = $vhigh
    alter vg0 dc = 0
    set s2pfile = sparam_code2.s2p
    set cmfile = cm_code2.txt
  end
  if $code = 3
    alter vg1 dc = $vhigh
    alter vg0 dc = $vhigh
    set s2pfile = sparam_code3.s2p
    set cmfile = cm_code3.txt
  end

  alter icm_p acmag = 0
  alter icm_n acmag = 0
  alter v1 acmag = 1
  alter v2 acmag = 1
  sp lin 496 0.1g 10g
  let Rbase = 100
  wrs2p $s2pfile

  alter icm_p acmag = 1
  alter icm_n acmag = 1
  alter v1 acmag = 0
  alter v2 acmag = 0
  ac lin 991 0.1g 10g
  let vcm = (v(x1.xsignal.g2_p) + v(x1.xsignal.g2_n)) / 2
  wrdata $cmfile vcm
end
.endc
.end
