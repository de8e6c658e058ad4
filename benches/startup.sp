Gisvane bias start-up: 10 us supply ramp, en tied high or raised after the ramp

.options method=gear reltol=1e-4

* whole bias system around one core
.subckt bias_system vdd en
XRvref_top vdd vref 0 rhigh w=1u l=15.5u
XRvref_bot vref 0 0 rhigh w=1u l=58u

Xbias vdd 0 en ref1 ref2 tail1 itail2 bias_ref
Vsense_ref1 ref1 rep1 0
Vsense_tail1 itail1 tail1 0
Xota1 vdd 0 en rep1 vref out1 itail1 ota1
Xota2 vdd 0 en rep2 vref out2 itail2 ota2
Vsense_ref2 ref2 rep2 0

XCloop1 out1 0 cap_cmim w=116u l=116u
XRgate1 out1 vb1 0 rppd w=0.5u l=38u
XCgate1 vb1 0 cap_cmim w=82u l=82u
XCloop2 out2 0 cap_cmim w=116u l=116u
XRgate2 out2 vb2 0 rppd w=0.5u l=38u
XCgate2 vb2 0 cap_cmim w=82u l=82u
XRd_p vb2 g2_p 0 rppd w=10u l=1u
XRd_n vb2 g2_n 0 rppd w=10u l=1u

XRt_p in_p 0 0 rppd w=5u l=1u
XRt_n in_n 0 0 rppd w=5u l=1u
Xcore in_p in_n vdd vdd g2_p g2_n vdd vdd vb1 vb2 rep1 rep2
+ vdd vdd vdd vdd 0 0 0 0 0 core
.ends

* The dc values serve the started operating point, the pwl values the transient.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Ven_b en_src 0 dc {vdd} pwl(0 0 12u 0 12.01u {vdd})
Rsrc_b en_src en_b 1k

* case A: en tied to vdd, case B: en raised 2 us after the ramp
Xa vdd vdd bias_system
Xb vdd en_b bias_system

* started state of both beta multipliers
.nodeset v(xa.xbias.ngate)=0.4 v(xa.xbias.pgate)=0.75
.nodeset v(xb.xbias.ngate)=0.4 v(xb.xbias.pgate)=0.75

.control
* a failed operating point must abort, not fall back to a transient
optran 1 1 1 0 10u 0

op
let tail_final = i(v.xa.vsense_tail1)
let ref1_final = i(v.xa.vsense_ref1)
let vb1_final = v(xa.vb1)
let vb2_final = v(xa.vb2)
echo "debug started tail $&tail_final ref1 $&ref1_final vb1 $&vb1_final vb2 $&vb2_final idd $&i(vdd)"
if abs(tail_final) < 5e-6
  echo "error: the started operating point has no reference current"
  quit 1
end
set tail_final = $&tail_final
set ref1_final = $&ref1_final
set vb1_final = $&vb1_final
set vb2_final = $&vb2_final

save vdd en_b xa.vb1 xa.vb2 xb.vb1 xb.vb2 v.xa.vsense_tail1#branch v.xb.vsense_tail1#branch v.xa.vsense_ref1#branch v.xb.vsense_ref1#branch
tran 10n 30u 0 50n uic

* reference error 2 us after start, measured at the ramp end (A) and the enable edge (B)
meas tran tail_a find i(v.xa.vsense_tail1) at=12u
meas tran tail_b find i(v.xb.vsense_tail1) at=14u
meas tran ref1_a find i(v.xa.vsense_ref1) at=12u
meas tran ref1_b find i(v.xb.vsense_ref1) at=14u
let error_a = 100 * abs(tail_a - $tail_final) / abs($tail_final)
let error_b = 100 * abs(tail_b - $tail_final) / abs($tail_final)
let replica_a = 100 * abs(ref1_a - $ref1_final) / abs($ref1_final)
let replica_b = 100 * abs(ref1_b - $ref1_final) / abs($ref1_final)

* settling: last exit from a band of 1% or 5 mV around the final value
let band1 = max(0.01 * $vb1_final, 5m)
let band2 = max(0.01 * $vb2_final, 5m)
let dev1_a = abs(v(xa.vb1) - $vb1_final)
let dev1_b = abs(v(xb.vb1) - $vb1_final)
let dev2_a = abs(v(xa.vb2) - $vb2_final)
let dev2_b = abs(v(xb.vb2) - $vb2_final)
meas tran exit1_a when dev1_a=band1 cross=last
meas tran exit1_b when dev1_b=band1 cross=last
meas tran exit2_a when dev2_a=band2 cross=last
meas tran exit2_b when dev2_b=band2 cross=last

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
