Gisvane bias start-up: 10 us supply ramp with en tied to vdd

.options method=gear reltol=1e-4 klu

* The dc values serve the started operating point, the pwl values the transient.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* the whole circuit with its RF ports terminated
.include $ROOT/circuits/gisvane.spice
.include $ROOT/circuits/core_wiring.spice
Rs_p in_p 0 50
Rs_n in_n 0 50
Rpa out_p out_n 100
Cpa out_p out_n 200f
X1 in_p in_n out_p out_n vdd vdd vdd 0 0 0 vdd 0 gisvane_static

* started state of the beta multiplier
.nodeset v(x1.xbias.xref.ngate)=0.4 v(x1.xbias.xref.pgate)=0.75

.control
* a failed operating point must abort, not fall back to a transient
optran 1 1 1 0 10u 0

op
let tail_final = @n.x1.xbias.xref.xmtail1.nsg13_lv_nmos[ids]
let ref1_final = @n.x1.xbias.xref.xmiref1.nsg13_lv_pmos[ids]
let vb1_final = v(x1.vb1)
let vb2_final = v(x1.vb2)
if abs(tail_final) < 5e-6
  echo "error: the started operating point has no reference current"
  quit 1
end
set tail_final = $&tail_final
set ref1_final = $&ref1_final
set vb1_final = $&vb1_final
set vb2_final = $&vb2_final

save vdd x1.vb1 x1.vb2 @n.x1.xbias.xref.xmtail1.nsg13_lv_nmos[ids] @n.x1.xbias.xref.xmiref1.nsg13_lv_pmos[ids]
tran 10n 30u 0 50n uic

* reference error 2 us after the ramp ends
meas tran tail_2us find @n.x1.xbias.xref.xmtail1.nsg13_lv_nmos[ids] at=12u
meas tran ref1_2us find @n.x1.xbias.xref.xmiref1.nsg13_lv_pmos[ids] at=12u
let ref_error = 100 * abs(tail_2us - $tail_final) / abs($tail_final)
let replica_error = 100 * abs(ref1_2us - $ref1_final) / abs($ref1_final)

* settling: last exit from a band of 1% or 5 mV around the final value
let band1 = max(0.01 * $vb1_final, 5m)
let band2 = max(0.01 * $vb2_final, 5m)
let dev1 = abs(v(x1.vb1) - $vb1_final)
let dev2 = abs(v(x1.vb2) - $vb2_final)
meas tran exit1 when dev1=band1 cross=last
meas tran exit2 when dev2=band2 cross=last

echo "ref_error_pct = $&ref_error"
echo "replica_error_pct = $&replica_error"
let settle1 = max(0, exit1 - 10u) * 1e6
let settle2 = max(0, exit2 - 10u) * 1e6
echo "vb1_settle_us = $&settle1"
echo "vb2_settle_us = $&settle2"
.endc
.end
