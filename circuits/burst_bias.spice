* Gisvane burst bias: gate followers and hand-over switches

* unity follower, nmos-input two-stage with Miller compensation
* Its currents come from 4k replica-source fingers on pline. The pmos output
* device has the load's current density, and the sink and tail are 8 um long
* so that the sink copies nbias at the output's drain voltage. At 2 um the sink
* ran 25 % high and left 0.8 mV of offset.
* The bias branch scales with k, as the tail does: with one branch for a
* follower of k = 8, the 20 pF of long gates on nbias took about 300 ns to
* charge at fast_cold, so the stage-2 gates lagged the first ramp counts and
* then caught up, a 3.4 mA step of the supply current in one clk.
.subckt follower vdd vss pline en en_b in out ccw=36u k=1
XMbias_src bias_drain pline vdd vdd sg13_lv_pmos w={24e-6*k} l=1u ng={4*k}
XMbias_en nbias en_b bias_drain vdd sg13_lv_pmos w={1e-6*k} l=0.13u
XMbias_rest bias_drain en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMnbias nbias nbias vss vss sg13_lv_nmos w={16e-6*k} l=8u ng={2*k}

* input pair, 50 um2 a device for offset
XMtail tail nbias vss vss sg13_lv_nmos w={16e-6*k} l=8u ng={2*k}
XMin_p first in tail vss sg13_lv_nmos w=25u l=2u ng=5
XMin_n mirror out tail vss sg13_lv_nmos w=25u l=2u ng=5
XMload_a mirror mirror vdd vdd sg13_lv_pmos w={5e-6*k} l=1u ng={k}
XMload_b first mirror vdd vdd sg13_lv_pmos w={5e-6*k} l=1u ng={k}

* output stage, 16/k times the load's current
XMout out first vdd vdd sg13_lv_pmos w=80u l=1u ng=16
XMsink out nbias vss vss sg13_lv_nmos w=128u l=8u ng=16
XCc first miller cap_cmim w={ccw} l={ccw}
XRz miller out vss rppd w=1u l=5u

* disabled: no current, output at vss
XMoff_bias nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u
XMoff_first first en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMoff_out out en_b vss vss sg13_lv_nmos w=2u l=0.13u
.ends

.subckt burst_bias vdd vss en burst fol_en hand_in hand_out park pline gate2 gatek vb1 vb2 vb1c vbk ct2b

* control decode
XMen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMfol_p fol_en_b fol_en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMfol_n fol_en_b fol_en vss vss sg13_lv_nmos w=0.5u l=0.13u
XMhin_p hand_in_b hand_in vdd vdd sg13_lv_pmos w=1u l=0.13u
XMhin_n hand_in_b hand_in vss vss sg13_lv_nmos w=0.5u l=0.13u
XMhout_p hand_out_b hand_out vdd vdd sg13_lv_pmos w=1u l=0.13u
XMhout_n hand_out_b hand_out vss vss sg13_lv_nmos w=0.5u l=0.13u

* slow copies of hand_out for the vbk switches, edges of about 50 ns, so that
* vbk never floats between the keeper follower and vb1c
* Both are driven from fast signals, so that each switch and its dummy move
* together and their overlap charges cancel.
XMhs_p1 ho_slow_b hand_out vdd vdd sg13_lv_pmos w=1u l=2u
XMhs_n1 ho_slow_b hand_out vss vss sg13_lv_nmos w=0.5u l=2u
XMhs_p2 ho_slow hand_out_b vdd vdd sg13_lv_pmos w=1u l=2u
XMhs_n2 ho_slow hand_out_b vss vss sg13_lv_nmos w=0.5u l=2u

* step drive: burst, fol_en and hand_out
* The step follower takes vb1c over only at hand_out, after it has settled on
* vb1, because from its disabled state it would pull vb1c and the replica down.
XMsd_pa step_b burst vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsd_pb step_b fol_en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsd_pc step_b hand_out vdd vdd sg13_lv_pmos w=1u l=0.13u
XMsd_na step_b burst sd_mid1 vss sg13_lv_nmos w=1.5u l=0.13u
XMsd_nb sd_mid1 fol_en sd_mid2 vss sg13_lv_nmos w=1.5u l=0.13u
XMsd_nc sd_mid2 hand_out vss vss sg13_lv_nmos w=1.5u l=0.13u
XMsd_p step step_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMsd_n step step_b vss vss sg13_lv_nmos w=1u l=0.13u

* ct2b from vb2: hand_out and not park
* Long devices give the wide vb2 switch and the follower switch edges of about
* 50 ns, so that ct2b passes from one to the other without floating, and vb2
* and the follower absorb the channel charge. Each gate and its complement are
* made side by side from fast inputs, so that they move together.
XMpark_p park_b park vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpark_n park_b park vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb2_pa b2_mid hand_out_b vdd vdd sg13_lv_pmos w=2u l=1u
XMb2_pb b2_on park b2_mid vdd sg13_lv_pmos w=2u l=1u
XMb2_na b2_on hand_out_b vss vss sg13_lv_nmos w=1u l=1u
XMb2_nb b2_on park vss vss sg13_lv_nmos w=1u l=1u
XMb2_pc b2_off hand_out vdd vdd sg13_lv_pmos w=2u l=1u
XMb2_pd b2_off park_b vdd vdd sg13_lv_pmos w=2u l=1u
XMb2_nc b2_off hand_out b2_low vss sg13_lv_nmos w=1u l=1u
XMb2_nd b2_low park_b vss vss sg13_lv_nmos w=1u l=1u

* ct2b from the stage-2 follower: not hand_out and not park
XMf2_pa f2_mid hand_out vdd vdd sg13_lv_pmos w=0.5u l=1u
XMf2_pb f2_on park f2_mid vdd sg13_lv_pmos w=0.5u l=1u
XMf2_na f2_on hand_out vss vss sg13_lv_nmos w=0.25u l=1u
XMf2_nb f2_on park vss vss sg13_lv_nmos w=0.25u l=1u
XMf2_pc f2_off hand_out_b vdd vdd sg13_lv_pmos w=0.5u l=1u
XMf2_pd f2_off park_b vdd vdd sg13_lv_pmos w=0.5u l=1u
XMf2_nc f2_off hand_out_b f2_low vss sg13_lv_nmos w=0.25u l=1u
XMf2_nd f2_low park_b vss vss sg13_lv_nmos w=0.25u l=1u

* followers
* The stage-2 follower's first stage runs at eight times the current, so
* that it wakes and slews the 0.6 V from vss to the first code in about one clk.
Xfol2 vdd vss pline fol_en fol_en_b fol2_in fol2_out follower ccw=36u k=8
Xfolk vdd vss pline fol_en fol_en_b vb1 folk_out follower ccw=36u
Xfol1 vdd vss pline fol_en fol_en_b vb1 fol1_out follower ccw=36u

* stage-2 follower input: the stage-2 diode, then vb2
XMi2_n fol2_in hand_in_b gate2 vss sg13_lv_nmos w=1u l=0.13u
XMi2_p fol2_in hand_in gate2 vdd sg13_lv_pmos w=2u l=0.13u
XMl2_n fol2_in hand_in vb2 vss sg13_lv_nmos w=1u l=0.13u
XMl2_p fol2_in hand_in_b vb2 vdd sg13_lv_pmos w=2u l=0.13u

* keeper bias before hand_out: the keeper diode itself, then the keeper follower
* The keeper gates take their charge from the DAC through the diode, which
* settles them within a few ns at every code. The keeper follower sits on vb1
* from fol_en on, because an nmos-input follower starves below about 0.45 V
* and its catch-up at the third code stepped the supply by 4 mA.
XMik_n kmux hand_in_b gatek vss sg13_lv_nmos w=2u l=0.13u
XMik_p kmux hand_in gatek vdd sg13_lv_pmos w=4u l=0.13u
XMlk_n kmux hand_in folk_out vss sg13_lv_nmos w=2u l=0.13u
XMlk_p kmux hand_in_b folk_out vdd sg13_lv_pmos w=4u l=0.13u

* follower output capacitance, in circuit only while the follower drives
XCfol1 fol1_out vss cap_cmim w=82u l=82u
XCfolk folk_out vss cap_cmim w=36u l=36u

* vb1c: vb1 in the static mode and while the followers are off, else the step follower
* Loop 1 closes through this switch and the capacitance on vb1c, so its pmos
* has its well on vb1 and is wide. With the well on vdd it lost 6 degrees of
* loop-1 margin in the static mode. It has no nmos half, whose gate would sit
* at vdd in the static mode and couple the supply onto vb1c.
XMs1_p vb1c step vb1 vb1 sg13_lv_pmos w=32u l=0.13u ng=8
XMf1_n vb1c step fol1_out vss sg13_lv_nmos w=16u l=0.13u ng=4
XMf1_p vb1c step_b fol1_out vb1c sg13_lv_pmos w=32u l=0.13u ng=8

* vbk: kmux until hand_out, then vb1c
* The vb1c switch passes the stepped groups' gate charge, so it is wide. It is
* a pmos alone, gate low in the static mode, and has no dummies: every gate
* held at vdd beside vb1c couples the supply tone onto stage 1's bias, and
* with these and the keepers' charge capacitors the 10 MHz sideband read
* -46.6 dBc at slow_cold against -50.7 dBc without them.
XMkf_n vbk ho_slow_b kmux vss sg13_lv_nmos w=4u l=0.13u
XMkf_p vbk ho_slow kmux vdd sg13_lv_pmos w=8u l=0.13u
XMkc_p vbk ho_slow_b vb1c vb1c sg13_lv_pmos w=400u l=0.13u ng=40

* holds for en low
* The pmos switches open when vb1 falls under their threshold, so with en low
* vb1c and vbk would float, and the operating point of an en-low deck does not
* converge at slow_cold.
XMhold_c vb1c en_b vss vss sg13_lv_nmos w=1u l=0.13u
XMhold_k vbk en_b vss vss sg13_lv_nmos w=1u l=0.13u

* ct2b, the far end of Rd
* The 20 pF keeps Rd's far end at ground above 1 GHz in every state, so the
* switches behind it do not add to Rd. The vb2 switch is still sized for
* about 3 Ohm, because at 10 MHz the stage-2 gates lean on vb2's 240 pF.
* The stage-2 follower drives it through 1 kOhm, which keeps the 20 pF and
* the stage-2 gates out of the follower's own loop.
XCct2b ct2b vss cap_cmim w=116u l=116u
XMb2s_p ct2b b2_off vb2 vb2 sg13_lv_pmos w=1500u l=0.13u ng=150
XMb2s_n ct2b b2_on vb2 vss sg13_lv_nmos w=200u l=0.13u ng=20

* dummies, without which ct2b stepped 19 mV at hand_out
* The pmos wells here sit on vb2, since a well on vdd couples the supply onto
* vb2 through some pF of junction.
XMb2d_p1 ct2b b2_on ct2b vb2 sg13_lv_pmos w=750u l=0.13u ng=75
XMb2d_p2 vb2 b2_on vb2 vb2 sg13_lv_pmos w=750u l=0.13u ng=75
XMb2d_n1 ct2b b2_off ct2b vss sg13_lv_nmos w=100u l=0.13u ng=10
XMb2d_n2 vb2 b2_off vb2 vss sg13_lv_nmos w=100u l=0.13u ng=10

* stage-2 follower and park
XRiso fol2_out fol2_iso vss rppd w=0.5u l=2u
XMf2s_n ct2b f2_on fol2_iso vss sg13_lv_nmos w=20u l=0.13u ng=4
XMf2s_p ct2b f2_off fol2_iso vb2 sg13_lv_pmos w=40u l=0.13u ng=8
XMpark ct2b park vss vss sg13_lv_nmos w=100u l=0.13u ng=10

* dc path from ct2b to vb2 while every switch is open, as in the source
* stepping of an operating point, which otherwise found ct2b singular
XRct2b_hold ct2b vb2 vss rhigh w=0.5u l=368u
.ends
