Gisvane bias loops: AC loop gain with the real OTAs, reference, replicas and gate loads

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* vref divider, ratio 0.79
XRvref_top vdd vref 0 rhigh w=1u l=15.5u
XRvref_bot vref 0 0 rhigh w=1u l=58u

Xbias vdd 0 en rep1 rep2 itail1 itail2 bias_ref
Xota1 vdd 0 en inp1 vref out1 itail1 ota1
Xota2 vdd 0 en inp2 vref out2 itail2 ota2

* loop breaks between each replica drain and its OTA input
Vbreak1 inp1 rep1 dc 0 ac 1
Vbreak2 inp2 rep2 dc 0 ac 0

* loop 1: dominant capacitor and gate filter
XCloop1 out1 0 cap_cmim w=116u l=116u
XRgate1 out1 vb1 0 rppd w=0.5u l=38u
XCgate1 vb1 0 cap_cmim w=82u l=82u

* loop 2: dominant capacitor and gate filter
XCloop2 out2 0 cap_cmim w=116u l=116u
XRgate2 out2 vb2 0 rppd w=0.5u l=38u
XCgate2 vb2 0 cap_cmim w=82u l=82u

* stage-2 gates through the interstage centre tap, modelled as Rd
XRd_p vb2 g2_p 0 rppd w=10u l=1u
XRd_n vb2 g2_n 0 rppd w=10u l=1u

* input terminations and drain feeds
XRt_p in_p 0 0 rppd w=5u l=1u
XRt_n in_n 0 0 rppd w=5u l=1u
Xcore in_p in_n vdd vdd g2_p g2_n vdd vdd vb1 vb2 rep1 rep2
+ vdd vdd vdd vdd 0 0 0 0 0 core

.control
* Without the transient fallback a failed operating point aborts the run
* instead of handing a settled transient to the AC analysis.
optran 1 1 1 0 10u 0

op
let vb1_v = v(vb1)
let vb2_v = v(vb2)
let vref_v = v(vref)

* output branch headroom
let ota1_fold = abs(@n.xota1.xmfold_b.nsg13_lv_pmos[vds]) - abs(@n.xota1.xmfold_b.nsg13_lv_pmos[vdss])
let ota1_pcasc = abs(@n.xota1.xmpc_b.nsg13_lv_pmos[vds]) - abs(@n.xota1.xmpc_b.nsg13_lv_pmos[vdss])
let ota1_ncasc = abs(@n.xota1.xmnc_b.nsg13_lv_nmos[vds]) - abs(@n.xota1.xmnc_b.nsg13_lv_nmos[vdss])
let ota1_mirror = abs(@n.xota1.xmm_b.nsg13_lv_nmos[vds]) - abs(@n.xota1.xmm_b.nsg13_lv_nmos[vdss])
let headroom1_mv = 1000 * min(min(ota1_fold, ota1_pcasc), min(ota1_ncasc, ota1_mirror))
let ota2_input = abs(@n.xota2.xmin_b.nsg13_lv_nmos[vds]) - abs(@n.xota2.xmin_b.nsg13_lv_nmos[vdss])
let ota2_load = abs(@n.xota2.xmload_b.nsg13_lv_pmos[vds]) - abs(@n.xota2.xmload_b.nsg13_lv_pmos[vdss])
let headroom2_mv = 1000 * min(ota2_input, ota2_load)
echo "debug tails $&@n.xota1.xmtail_b.nsg13_lv_nmos[vds] $&@n.xota1.xmtail_b.nsg13_lv_nmos[vdss] $&@n.xota2.xmtail_b.nsg13_lv_nmos[vds] $&@n.xota2.xmtail_b.nsg13_lv_nmos[vdss] idd $&i(vdd)"
echo "debug ota1 fold $&ota1_fold pcasc $&ota1_pcasc ncasc $&ota1_ncasc mirror $&ota1_mirror"
echo "debug ota2 input $&ota2_input load $&ota2_load rep1 $&v(rep1) rep2 $&v(rep2) out1 $&v(out1) out2 $&v(out2) vref $&vref_v"
set headroom1 = $&headroom1_mv
set headroom2 = $&headroom2_mv
set vb1 = $&vb1_v
set vb2 = $&vb2_v

* loop 1
ac dec 40 1 1g
let loop1 = -v(rep1) / v(inp1)
let gain1_db = db(loop1)
let phase1_deg = 180 / pi * cph(loop1)
meas ac ugf1 when gain1_db=0 fall=1
meas ac phase1 find phase1_deg when gain1_db=0 fall=1
let pm1_deg = 180 + phase1
let dc1_db = gain1_db[0]
echo "debug dc1_db $&dc1_db ugf1 $&ugf1"
set pm1 = $&pm1_deg

* loop 2
alter vbreak1 acmag = 0
alter vbreak2 acmag = 1
ac dec 40 1 1g
let loop2 = -v(rep2) / v(inp2)
let gain2_db = db(loop2)
let phase2_deg = 180 / pi * cph(loop2)
meas ac ugf2 when gain2_db=0 fall=1
meas ac phase2 find phase2_deg when gain2_db=0 fall=1
let pm2_deg = 180 + phase2
let dc2_db = gain2_db[0]
echo "debug dc2_db $&dc2_db ugf2 $&ugf2"
set pm2 = $&pm2_deg

echo "pm1_deg = $pm1"
echo "pm2_deg = $pm2"
echo "headroom1_mv = $headroom1"
echo "headroom2_mv = $headroom2"
echo "vb1_v = $vb1"
echo "vb2_v = $vb2"
.endc
.end
