Gisvane whole chain at maximum code, 40 ns transient at -25 dBm

* KLU, since the extracted core is simulated finger by finger
.options klu

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vg1 gain1 0 {vdd}
Vg0 gain0 0 {vdd}

* 100 Ohm differential source, 50.3 mV peak EMF is -25 dBm available
Vs_p src_p 0 dc 0 sin(0 25.15m 2.44g)
Vs_n src_n 0 dc 0 sin(0 -25.15m 2.44g)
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
op
let op_supply_ma = -1000 * @vdd[i]
echo "op_supply_ma = $&op_supply_ma"
tran 5p 40n 0 10p
wrdata chain.txt v(out_p) v(out_n) i(vdd)

* 48 whole carrier cycles after 20 ns of settling
echo "20e-9 39.672131147e-9" > window.txt
echo "pin_dbm -25" > pin.txt
echo "vdd $&@vdd[dc]" >> pin.txt
.endc
.end
