Gisvane output compression at 2.44 GHz, maximum gain code, input stepped by 1 dB

.options reltol=1e-4 klu

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vg1 gain1 0 {vdd}
Vg0 gain0 0 {vdd}

* sweep
.param carrier=2.44g
.param first_dbm=-30 steps=36
.param settle_cycles=16 step_cycles=8 window_cycles=3
.param period={1/carrier}
.param settle={settle_cycles*period} step_time={step_cycles*period}
.param stop_time={settle + steps*step_time}
.csparam period={period}
.csparam settle={settle}
.csparam step_time={step_time}
.csparam first_dbm={first_dbm}
.csparam steps={steps}
.csparam window_cycles={window_cycles}
.csparam stop_time={stop_time}

* The level changes at the end of whole cycles, where the sine is zero, so the
* drive stays continuous. The EMF for an available power P is sqrt(8 * 100 * P).
Bsrc_p src_p 0 v = 0.5 * sqrt(0.8 * pow(10, (first_dbm + max(0, floor((time - settle) / step_time))) / 10)) * sin(6.283185307 * carrier * time)
Bsrc_n src_n 0 v = -0.5 * sqrt(0.8 * pow(10, (first_dbm + max(0, floor((time - settle) / step_time))) / 10)) * sin(6.283185307 * carrier * time)
Rsrc_p src_p in_p 50
Rsrc_n src_n in_n 50

* PA input
Rpa out_p out_n 100
Cpa out_p out_n 200f

.include $ROOT/circuits/gisvane.spice
.include $ROOT/circuits/core_wiring.spice
X1 in_p in_n out_p out_n en gain1 gain0 0 0 0 vdd 0 gisvane_static

.control
set wr_singlescale
set wr_vecnames
save out_p out_n x1.xsignal.d1_p x1.xsignal.d1_n x1.xsignal.d2_p x1.xsignal.d2_n
let max_step = period / 40
tran $&max_step $&stop_time 0 $&max_step

* last whole cycles of every step
echo "# t_start t_stop pin_dbm" > steps.txt
let index = 0
while index < steps
  let t_stop = settle + (index + 1) * step_time
  let t_start = t_stop - window_cycles * period
  let pin = first_dbm + index
  echo "$&t_start $&t_stop $&pin" >> steps.txt
  let index = index + 1
end
wrdata compression.txt v(out_p) v(out_n)
wrdata drains.txt v(x1.xsignal.d1_p) v(x1.xsignal.d1_n) v(x1.xsignal.d2_p) v(x1.xsignal.d2_n)
.endc
.end
