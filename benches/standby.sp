Gisvane burst mode from off to standby with clk running: off and standby supply current

* KLU, since the extracted core is simulated finger by finger
.options klu

Vdd vdd 0 {vdd}

* burst high throughout, en at 1 us, tx low
Ven en_src 0 dc 0 pwl(0 0 1u 0 1.001u {vdd})
Rsrc_en en_src en 1k
Vburst burst_src 0 dc {vdd}
Rsrc_burst burst_src burst 1k
Vtx tx_src 0 dc 0
Rsrc_tx tx_src tx 1k
Vg1 g1_src 0 dc {vdd}
Rsrc_g1 g1_src gain1 1k
Vg0 g0_src 0 dc {vdd}
Rsrc_g0 g0_src gain0 1k

* The radio's 16 MHz reference runs inside the logic's Icarus run from 20.5 ns
* on (+clk_start_ns below), where a pulse source here would cross vdd/2. Each
* edge of a pulse source is a breakpoint that costs about 16 time steps, and
* the analog circuit sees clk only through the logic.
Vclk clk 0 dc 0

* 100 Ohm differential source at rest, and the PA input
Rs_p in_p 0 50
Rs_n in_n 0 50
Rpa out_p out_n 100
Cpa out_p out_n 200f

.include $ROOT/benches/burst_circuit.inc
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/control", "+clk_start_ns=20.5"]

.control
set wr_singlescale
set wr_vecnames
* the operating point falls back on a transient of 10 us in steps of 100 ns; with
* steps of 0 it failed at slow_cold with a keeper left on in standby
optran 1 1 1 100n 10u 0
echo "t_en 1e-6" > standby_times.txt
echo "clk_period 62.5e-9" >> standby_times.txt
echo "clk_start 20e-9" >> standby_times.txt
echo "vdd $&@vdd[dc]" >> standby_times.txt
save vdd#branch vdd1 vb1 vb2 ready
tran 1n 14.6u 0 5n
wrdata standby.txt i(vdd) v(vdd1) v(vb1) v(vb2) v(ready)
.endc
.end
