Gisvane supply tone: 10 mV at 10 MHz on vdd at 0 dBm output, maximum gain code

.options reltol=1e-4 klu

* vdd carries the tone from 10 ns, starting at zero phase, when tone_on is 1
* Design runs set tone_freq and tone_window, a window of whole periods of
* both the tone and the carrier. The sign-off run keeps 10 MHz and 300 ns.
.param tone_on=0 tone_freq=10meg tone_window=300n
.csparam tone_freq={tone_freq}
.csparam tone_window={tone_window}
Vdd vdd 0 dc {vdd} sin({vdd} {0.01 * tone_on} {tone_freq} 10n)
Ven en 0 {vdd}
Vg1 gain1 0 {vdd}
Vg0 gain0 0 {vdd}

* 100 Ohm differential source; emf is the peak EMF of each side, first set for
* about -19 dBm available, which a chain gain near 19 dB takes to 0 dBm
.param emf=50.2m
Vs_p src_p 0 dc 0 sin(0 {emf} 2.44g)
Vs_n src_n 0 dc 0 sin(0 {-emf} 2.44g)
Rs_p src_p in_p 50
Rs_n src_n in_n 50

* PA input
Rpa out_p out_n 100
Cpa out_p out_n 200f

.include $ROOT/circuits/gisvane.spice
.include $ROOT/circuits/core_wiring.spice
X1 in_p in_n out_p out_n en gain1 gain0 0 0 0 vdd 0 gisvane_static

.control
set wr_singlescale
set wr_vecnames
save out_p out_n
set emf = 50.2m
let period = 1 / 2.44e9
let max_step = period / 30
let tone_stop = 10e-9 + tone_window

* two levelling runs of 12 ns, each scoring the last 16 whole carrier cycles
* and scaling the drive by the miss from 0 dBm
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

* tone run: 10 ns to settle, which the levelling runs show is enough, then
* the window, whose 300 ns at 10 MHz hold 732 carrier cycles and three tone periods
alterparam tone_on = 1
reset
tran $&max_step $&tone_stop 0 $&max_step
wrdata supply_tone.txt v(out_p) v(out_n)
echo "10e-9 $&tone_stop" > window.txt
echo "$&tone_freq" > tone.txt
echo "input_emf_v = $emf"
.endc
.end
