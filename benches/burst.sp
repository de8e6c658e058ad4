Gisvane burst mode at code 3: the static turn-on, then off, warm, standby and one burst; carrier in short windows

* KLU, since the extracted core is simulated finger by finger. Gear, because
* under the trapezoidal rule the run stops with "timestep too small" at a
* group step at slow_cold. Gear damps the tanks a little, so the carrier
* figures here are ratios of windows in the same run.
.options klu method=gear

Vdd vdd 0 {vdd}

* timeline: off; en in the static mode (burst low) for the static turn-on and
* its carrier window; off again with burst high; en, ready, then tx high and low
.param t_static_en=1u t_static_off=16.1u t_burst=16.2u t_en=17u t_tx=30u t_tx_off=37.5u t_stop=41.6u

* control pins through 1 kOhm with 1 ns edges
Ven en_src 0 dc 0 pwl(0 0 {t_static_en} 0 {t_static_en+1n} {vdd} {t_static_off} {vdd} {t_static_off+1n} 0
+ {t_en} 0 {t_en+1n} {vdd})
Rsrc_en en_src en 1k
Vburst burst_src 0 dc 0 pwl(0 0 {t_burst} 0 {t_burst+1n} {vdd})
Rsrc_burst burst_src burst 1k
Vtx tx_src 0 dc 0 pwl(0 0 {t_tx} 0 {t_tx+1n} {vdd} {t_tx_off} {vdd} {t_tx_off+1n} 0)
Rsrc_tx tx_src tx 1k
Vg1 g1_src 0 dc {vdd}
Rsrc_g1 g1_src gain1 1k
Vg0 g0_src 0 dc {vdd}
Rsrc_g0 g0_src gain0 1k


* the radio's 16 MHz reference, 1 ns edges through 100 Ohm
Vclk clk_src 0 dc 0 pulse(0 {vdd} 20n 1n 1n 30.25n 62.5n)
Rsrc_clk clk_src clk 100

* 100 Ohm differential source; the carrier windows are written below
Vs_p src_p 0 dc 0 pwl(0 0 1 0)
Vs_n src_n 0 dc 0 pwl(0 0 1 0)
Rs_p src_p in_p 50
Rs_n src_n in_n 50

* PA input
Rpa out_p out_n 100
Cpa out_p out_n 200f

.include $ROOT/benches/burst_circuit.inc
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/control"]

.control
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0

* times (s), as the .param line above
let t_static_en = 1u
let t_static_off = 16.1u
let t_en = 17u
let t_tx = 30u
let t_tx_off = 37.5u
let t_stop = 41.6u

* carrier windows: 15 cycles to let the tanks settle, then the measured cycles
* -25 dBm available, 50.3 mV peak EMF
let carrier = 2.44e9
let period = 1 / carrier
let amplitude = 25.15m
let lead = 15
let measured = 8
let points = 20
let t_static = t_static_off - 50n
let t_settle = t_tx + 4u
let t_final = t_tx_off - 50n
let t_off = t_tx_off + 4u
let main_windows = vector(4)
let main_windows[0] = t_static
let main_windows[1] = t_settle
let main_windows[2] = t_final
let main_windows[3] = t_off

* short windows before the first group step and after each one, for the ramp's
* output time (the groups step at 35, 39, 43 and 47 clk after tx)
let ramp_lead = 16
let ramp_measured = 8
let ramp_windows = t_tx + 2.1u + 0.25u * vector(5)

* one pwl vector holding every window, in time order
let count_main = length(main_windows)
let count_ramp = length(ramp_windows)
let per_main = (lead + measured) * points + 1
let per_ramp = (ramp_lead + ramp_measured) * points + 1
let total = 2 * (count_main * per_main + count_ramp * per_ramp) + 4
let carrier_p = vector(total)
let carrier_n = vector(total)
let order = vector(count_main + count_ramp)
let starts = vector(count_main + count_ramp)
let slot = 2
let w = 0
while w < count_main + count_ramp
  if w = 0
    let start = main_windows[0]
    let cycles = lead + measured
  else
    if w <= count_ramp
      let start = ramp_windows[w - 1]
      let cycles = ramp_lead + ramp_measured
    else
      let start = main_windows[w - count_ramp]
      let cycles = lead + measured
    end
  end
  let k = 0
  while k <= cycles * points
    let t = start + k * period / points
    let value = amplitude * sin(2 * pi * k / points)
    let carrier_p[slot] = t
    let carrier_p[slot + 1] = value
    let carrier_n[slot] = t
    let carrier_n[slot + 1] = -value
    let slot = slot + 2
    let k = k + 1
  end
  let w = w + 1
end
let carrier_p[slot] = t_stop
let carrier_n[slot] = t_stop
alter @vs_p[pwl] = carrier_p
alter @vs_n[pwl] = carrier_n

* times for the post script
echo "t_static_en $&t_static_en" > burst_times.txt
echo "t_static_off $&t_static_off" >> burst_times.txt
echo "t_en $&t_en" >> burst_times.txt
echo "t_tx $&t_tx" >> burst_times.txt
echo "t_tx_off $&t_tx_off" >> burst_times.txt
echo "clk_period 62.5e-9" >> burst_times.txt
echo "clk_start 20e-9" >> burst_times.txt
echo "lead_cycles $&lead" >> burst_times.txt
echo "measured_cycles $&measured" >> burst_times.txt
echo "ramp_lead_cycles $&ramp_lead" >> burst_times.txt
echo "ramp_measured_cycles $&ramp_measured" >> burst_times.txt
echo "vdd $&@vdd[dc]" >> burst_times.txt
let w = 0
while w < count_ramp
  let start = ramp_windows[w]
  echo "ramp_window $&start" >> burst_times.txt
  let w = w + 1
end
echo "static_window $&t_static" >> burst_times.txt
echo "settle_window $&t_settle" >> burst_times.txt
echo "final_window $&t_final" >> burst_times.txt
echo "off_window $&t_off" >> burst_times.txt

save out_p out_n vdd#branch vdd1 vb1 vb2 ready
tran 1n $&t_stop 0 5n
wrdata burst.txt v(out_p) v(out_n) i(vdd) v(vdd1) v(vb1) v(vb2) v(ready)
.endc
.end
