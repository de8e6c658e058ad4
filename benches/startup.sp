Gisvane bias start-up: 10 us supply ramp, en tied high or raised after the ramp

.options method=gear reltol=1e-4 klu

* The whole circuit with its RF ports terminated, as a macro for the two cases
.include $ROOT/circuits/gisvane.spice
.include $ROOT/circuits/core_wiring.spice
.subckt startup_case vdd en
Rs_p in_p 0 50
Rs_n in_n 0 50
Rpa out_p out_n 100
Cpa out_p out_n 200f
X1 in_p in_n out_p out_n en vdd vdd vdd 0 gisvane
.ends

* The dc values serve the started operating point, the pwl values the transient.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Ven_b en_src 0 dc {vdd} pwl(0 0 12u 0 12.01u {vdd})
Rsrc_b en_src en_b 1k

* case A: en tied to vdd, case B: en raised 2 us after the ramp
Xa vdd vdd startup_case
Xb vdd_b en_b startup_case

* case B's supply current, for the off current while en is still low
Vsense_b vdd vdd_b 0

* started state of both beta multipliers
.nodeset v(xa.x1.xbias.xref.ngate)=0.4 v(xa.x1.xbias.xref.pgate)=0.75
.nodeset v(xb.x1.xbias.xref.ngate)=0.4 v(xb.x1.xbias.xref.pgate)=0.75

.control
* a failed operating point must abort, not fall back to a transient
optran 1 1 1 0 10u 0

op
let tail_final = @n.xa.x1.xbias.xref.xmtail1.nsg13_lv_nmos[ids]
let ref1_final = @n.xa.x1.xbias.xref.xmiref1.nsg13_lv_pmos[ids]
let vb1_final = v(xa.x1.vb1)
let vb2_final = v(xa.x1.vb2)
if abs(tail_final) < 5e-6
  echo "error: the started operating point has no reference current"
  quit 1
end
set tail_final = $&tail_final
set ref1_final = $&ref1_final
set vb1_final = $&vb1_final
set vb2_final = $&vb2_final

save vdd en_b vsense_b#branch xa.x1.vb1 xa.x1.vb2 xb.x1.vb1 xb.x1.vb2 @n.xa.x1.xbias.xref.xmtail1.nsg13_lv_nmos[ids] @n.xb.x1.xbias.xref.xmtail1.nsg13_lv_nmos[ids] @n.xa.x1.xbias.xref.xmiref1.nsg13_lv_pmos[ids] @n.xb.x1.xbias.xref.xmiref1.nsg13_lv_pmos[ids]
tran 10n 30u 0 50n uic

* reference error 2 us after start, measured at the ramp end (A) and the enable edge (B)
meas tran tail_a find @n.xa.x1.xbias.xref.xmtail1.nsg13_lv_nmos[ids] at=12u
meas tran tail_b find @n.xb.x1.xbias.xref.xmtail1.nsg13_lv_nmos[ids] at=14u
meas tran ref1_a find @n.xa.x1.xbias.xref.xmiref1.nsg13_lv_pmos[ids] at=12u
meas tran ref1_b find @n.xb.x1.xbias.xref.xmiref1.nsg13_lv_pmos[ids] at=14u
let error_a = 100 * abs(tail_a - $tail_final) / abs($tail_final)
let error_b = 100 * abs(tail_b - $tail_final) / abs($tail_final)
let replica_a = 100 * abs(ref1_a - $ref1_final) / abs($ref1_final)
let replica_b = 100 * abs(ref1_b - $ref1_final) / abs($ref1_final)

* settling: last exit from a band of 1% or 5 mV around the final value
let band1 = max(0.01 * $vb1_final, 5m)
let band2 = max(0.01 * $vb2_final, 5m)
let dev1_a = abs(v(xa.x1.vb1) - $vb1_final)
let dev1_b = abs(v(xb.x1.vb1) - $vb1_final)
let dev2_a = abs(v(xa.x1.vb2) - $vb2_final)
let dev2_b = abs(v(xb.x1.vb2) - $vb2_final)
meas tran exit1_a when dev1_a=band1 cross=last
meas tran exit1_b when dev1_b=band1 cross=last
meas tran exit2_a when dev2_a=band2 cross=last
meas tran exit2_b when dev2_b=band2 cross=last

* off current: case B from 11 to 11.9 us, en low and the supply up for 1 us
meas tran off_supply avg vsense_b#branch from=11u to=11.9u
let off_current_ua = 1e6 * off_supply
echo "off_current_ua = $&off_current_ua"

echo "ref_error_pct = $&error_a"
echo "ref_error_pct = $&error_b"
echo "replica_error_pct = $&replica_a"
echo "replica_error_pct = $&replica_b"
let settle1_a = max(0, exit1_a - 10u) * 1e6
let settle1_b = max(0, exit1_b - 10u) * 1e6
let settle2_a = max(0, exit2_a - 10u) * 1e6
let settle2_b = max(0, exit2_b - 10u) * 1e6
echo "vb1_settle_us = $&settle1_a"
echo "vb1_settle_us = $&settle1_b"
echo "vb2_settle_us = $&settle2_a"
echo "vb2_settle_us = $&settle2_b"
.endc
.end
