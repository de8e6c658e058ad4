Gisvane model fit: supply current as en rises with the supply up

* measure/model_bench.py writes includes.spice with the models, the cells and the top
.include includes.spice
.options method=gear reltol=1e-4 klu

Vdd vdd 0 {vdd}
Vg1 gain1 0 {vdd}
Vg0 gain0 0 {vdd}

* en through 1 kOhm with a 1 ns edge at 1 us
Ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
Rsrc_en en_src en 1k

Rs_p in_p 0 50
Rs_n in_n 0 50
Rpa out_p out_n 100
Cpa out_p out_n 200f
X1 in_p in_n out_p out_n en gain1 gain0 0 0 0 vdd 0 gisvane_static

.control
* a failed operating point must abort, not fall back to a transient
optran 1 1 1 0 10u 0

set wr_singlescale
set wr_vecnames
op
let off_current = -@vdd[i]
echo "$&off_current" > off_current.txt
save en vdd#branch
tran 10n 20u 0 20n
wrdata enable.txt vdd#branch v(en)
.endc
.end
