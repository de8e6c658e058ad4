Gisvane noise figure at 2.44 GHz at every gain code

* The default sparse solver is kept (no .options klu), because ngspice 45 aborts .noise under KLU.
* ngspice has no periodic noise analysis, so the figure is an estimate from the small-signal
* noise at the operating point.

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vg1 gain1 0 {vdd}
Vg0 gain0 0 {vdd}

* 100 Ohm differential source and the PA load, both noiseless
Vsrc src_p src_n dc 0 ac 1
Rs_p src_p in_p 50 noisy=0
Rs_n src_n in_n 50 noisy=0
Rpa out_p out_n 100 noisy=0
Cpa out_p out_n 200f

.include $ROOT/circuits/gisvane.spice
.include $ROOT/circuits/core_wiring.spice
X1 in_p in_n out_p out_n en gain1 gain0 0 0 0 vdd 0 gisvane_static

.control
set sqrnoise
op
let vhigh = v(vdd)
set vhigh = $&vhigh
foreach code 0 1 2 3
  if $code = 0
    alter vg1 dc = 0
    alter vg0 dc = 0
  end
  if $code = 1
    alter vg1 dc = 0
    alter vg0 dc = $vhigh
  end
  if $code = 2
    alter vg1 dc = $vhigh
    alter vg0 dc = 0
  end
  if $code = 3
    alter vg1 dc = $vhigh
    alter vg0 dc = $vhigh
  end

  * one point per summary, so that every device's contribution is kept as a vector
  noise v(out_p, out_n) vsrc lin 1 2.44g 2.44g 1
  print all > noise_code{$code}.txt
end
.endc
.end
