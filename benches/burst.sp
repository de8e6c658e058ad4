Gisvane burst mode: the static mode at codes 3 and 0, then off, warm, standby, a burst at code 3 and one at code 0; carrier in short windows

* KLU, since the extracted core is simulated finger by finger. Gear, because
* under the trapezoidal rule the run stops with "timestep too small" at a
* group step at slow_cold. Gear damps the tanks a little, so the carrier
* figures here are ratios of windows in the same run.
.options klu method=gear

Vdd vdd 0 {vdd}

* timeline: en in the static mode (burst low) at code 3, its carrier window
* once the turn-on has settled; code 0, with a window 3.5 us after the change
* and one 5 us after it; off with burst high; en, ready, a burst at code 3,
* the code set to 0 in standby and a burst at code 0
.param t_static_en=0.1u t_gain0=17u t_static_off=22.1u t_burst=22.15u t_en=23u t_tx=36u
+ t_tx_off=43.5u t_code0=47.55u t_tx0=47.7u t_tx0_off=53.2u t_stop=57.3u

* control pins through 1 kOhm with 1 ns edges
Ven en_src 0 dc 0 pwl(0 0 {t_static_en} 0 {t_static_en+1n} {vdd} {t_static_off} {vdd} {t_static_off+1n} 0
+ {t_en} 0 {t_en+1n} {vdd})
Rsrc_en en_src en 1k
Vburst burst_src 0 dc 0 pwl(0 0 {t_burst} 0 {t_burst+1n} {vdd})
Rsrc_burst burst_src burst 1k
Vtx tx_src 0 dc 0 pwl(0 0 {t_tx} 0 {t_tx+1n} {vdd} {t_tx_off} {vdd} {t_tx_off+1n} 0
+ {t_tx0} 0 {t_tx0+1n} {vdd} {t_tx0_off} {vdd} {t_tx0_off+1n} 0)
Rsrc_tx tx_src tx 1k
* both gain pins: 3, then 0 in the static mode, 3 again with burst high, and 0
* in standby before the second burst
Vg1 g1_src 0 dc {vdd} pwl(0 {vdd} {t_gain0} {vdd} {t_gain0+1n} 0 {t_burst} 0 {t_burst+1n} {vdd}
+ {t_code0} {vdd} {t_code0+1n} 0)
Rsrc_g1 g1_src gain1 1k
Vg0 g0_src 0 dc {vdd} pwl(0 {vdd} {t_gain0} {vdd} {t_gain0+1n} 0 {t_burst} 0 {t_burst+1n} {vdd}
+ {t_code0} {vdd} {t_code0+1n} 0)
Rsrc_g0 g0_src gain0 1k

* the radio's 16 MHz reference, 1 ns edges through 100 Ohm, from en low on (the
* static mode ignores clk). Its edges are breakpoints, about 16 time steps
* each, at which the logic's events are taken: a sine clock, which has none,
* stopped with "time reversal in Icarus Shim VPI" at the ramp.
Vclk clk_src 0 dc 0 pulse(0 {vdd} 22.12u 1n 1n 30.25n 62.5n)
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
* the operating point falls back on a transient of 10 us in steps of 100 ns; with
* steps of 0 it failed at slow_cold, with the inputs at 0 V
optran 1 1 1 100n 10u 0

* times (s), as the .param lines above
let t_static_en = 0.1u
let t_gain0 = 17u
let t_static_off = 22.1u
let t_en = 23u
let t_tx = 36u
let t_tx_off = 43.5u
let t_tx0 = 47.7u
let t_tx0_off = 53.2u
let t_stop = 57.3u

* carrier windows: lead cycles to let the tanks settle, then the measured cycles
* -25 dBm available, 50.3 mV peak EMF at the carrier. The source is a pwl of 8
* points a cycle, since every pwl corner is a breakpoint that costs about four
* time steps; its fundamental is sinc(1/8)^2 = 0.950 of the sine's, which the
* amplitude makes up.
let carrier = 2.44e9
let period = 1 / carrier
let points = 8
let amplitude = 25.15m / (sin(pi / points) / (pi / points))^2
let lead = 15
let measured = 8
* the ramp's short windows, before the first group step and after each one
* (the groups step at 35, 39, 43 and 47 clk after tx), with one more lead cycle
let ramp_lead = 16
let ramp_count = 5
let ramp_first = t_tx + 2.1u

* every window in time order: its start and its lead cycles
let starts = vector(14)
let leads = vector(14) * 0 + lead
let starts[0] = t_gain0 - 50n
let starts[1] = t_gain0 + 3.5u
let starts[2] = t_static_off - 50n
let k = 0
while k < ramp_count
  let starts[3 + k] = ramp_first + 0.25u * k
  let leads[3 + k] = ramp_lead
  let k = k + 1
end
let starts[8] = t_tx + 4u
let starts[9] = t_tx_off - 50n
let starts[10] = t_tx_off + 4u
let starts[11] = t_tx0 + 4u
let starts[12] = t_tx0_off - 50n
let starts[13] = t_tx0_off + 4u
let count = length(starts)

* one pwl vector holding every window
let total = 4
let w = 0
while w < count
  let total = total + 2 * ((leads[w] + measured) * points + 1)
  let w = w + 1
end
* vector(n) counts from 0 to n - 1, so both start from zeros
let carrier_p = vector(total) * 0
let carrier_n = vector(total) * 0
let slot = 2
let w = 0
while w < count
  let start = starts[w]
  let cycles = leads[w] + measured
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
let carrier_p[slot + 1] = 0
let carrier_n[slot] = t_stop
let carrier_n[slot + 1] = 0
alter @vs_p[pwl] = carrier_p
alter @vs_n[pwl] = carrier_n

* times and windows for the post script
echo "t_static_en $&t_static_en" > burst_times.txt
echo "t_gain0 $&t_gain0" >> burst_times.txt
echo "t_static_off $&t_static_off" >> burst_times.txt
echo "t_en $&t_en" >> burst_times.txt
echo "t_tx $&t_tx" >> burst_times.txt
echo "t_tx_off $&t_tx_off" >> burst_times.txt
echo "t_tx0 $&t_tx0" >> burst_times.txt
echo "t_tx0_off $&t_tx0_off" >> burst_times.txt
echo "clk_period 62.5e-9" >> burst_times.txt
echo "clk_start 22.12e-6" >> burst_times.txt
echo "measured_cycles $&measured" >> burst_times.txt
echo "vdd $&@vdd[dc]" >> burst_times.txt
* window lines: name, start and lead cycles
let s = starts[0]
echo "window static3 $&s $&lead" >> burst_times.txt
let s = starts[1]
echo "window static0_early $&s $&lead" >> burst_times.txt
let s = starts[2]
echo "window static0 $&s $&lead" >> burst_times.txt
let k = 0
while k < ramp_count
  let s = starts[3 + k]
  echo "window ramp $&s $&ramp_lead" >> burst_times.txt
  let k = k + 1
end
let s = starts[8]
echo "window settle3 $&s $&lead" >> burst_times.txt
let s = starts[9]
echo "window final3 $&s $&lead" >> burst_times.txt
let s = starts[10]
echo "window off3 $&s $&lead" >> burst_times.txt
let s = starts[11]
echo "window settle0 $&s $&lead" >> burst_times.txt
let s = starts[12]
echo "window final0 $&s $&lead" >> burst_times.txt
let s = starts[13]
echo "window off0 $&s $&lead" >> burst_times.txt

save out_p out_n vdd#branch vdd1 vb1 vb2 ready
tran 1n $&t_stop 0 5n
wrdata burst.txt v(out_p) v(out_n) i(vdd) v(vdd1) v(vb1) v(vb2) v(ready)
.endc
.end
