Gisvane model fit: input stepped at 2.44 GHz, input, stage-2 gate and output recorded

* measure/model_bench.py writes includes.spice with the models, the cells, the
* top, and the code and sweep (code_high, code_low, first_dbm, step_db, steps)
.include includes.spice
.options reltol=1e-4 klu

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vg1 gain1 0 {code_high * vdd}
Vg0 gain0 0 {code_low * vdd}

* sweep
.param carrier=2.44g
.param settle_cycles=16 step_cycles=8 window_cycles=3
.param period={1/carrier}
.param settle={settle_cycles*period} step_time={step_cycles*period}
.param stop_time={settle + steps*step_time}
.csparam period={period}
.csparam settle={settle}
.csparam step_time={step_time}
.csparam first_dbm={first_dbm}
.csparam step_db={step_db}
.csparam steps={steps}
.csparam window_cycles={window_cycles}
.csparam stop_time={stop_time}

* The level changes at the end of whole cycles, as on the compression bench.
Bsrc_p src_p 0 v = 0.5 * sqrt(0.8 * pow(10, (first_dbm + step_db * max(0, floor((time - settle) / step_time))) / 10)) * sin(6.283185307 * carrier * time)
Bsrc_n src_n 0 v = -0.5 * sqrt(0.8 * pow(10, (first_dbm + step_db * max(0, floor((time - settle) / step_time))) / 10)) * sin(6.283185307 * carrier * time)
Rsrc_p src_p in_p 50
Rsrc_n src_n in_n 50

* PA input
Rpa out_p out_n 100
Cpa out_p out_n 200f

X1 in_p in_n out_p out_n en gain1 gain0 0 0 0 vdd 0 gisvane_static

.control
set wr_singlescale
set wr_vecnames
save src_p src_n out_p out_n x1.xsignal.g2_p x1.xsignal.g2_n
let max_step = period / 40
tran $&max_step $&stop_time 0 $&max_step

* last whole cycles of every step
echo "# t_start t_stop pin_dbm" > steps.txt
let index = 0
while index < steps
  let t_stop = settle + (index + 1) * step_time
  let t_start = t_stop - window_cycles * period
  let pin = first_dbm + index * step_db
  echo "$&t_start $&t_stop $&pin" >> steps.txt
  let index = index + 1
end
wrdata waves.txt v(src_p) v(src_n) v(x1.xsignal.g2_p) v(x1.xsignal.g2_n) v(out_p) v(out_n)
.endc
.end
