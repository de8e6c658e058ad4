* Gisvane neutralized core: stage-1 unit pairs, stage-2 hv pair, replicas

* one stage-1 unit pair with its own coupling, neutralization and switches
.subckt core_unit in_p in_n d_p d_n vb on off vss

* input coupling, about 3.5 times the unit gate capacitance
XCc_p in_p g_p cap_cmim w=11.3u l=11.3u
XCc_n in_n g_n cap_cmim w=11.3u l=11.3u

* RF pair, 0.75 mA per side at typical
XM_p d_p g_p vss vss sg13_lv_nmos w=20u l=0.18u ng=20 rfmode=1
XM_n d_n g_n vss vss sg13_lv_nmos w=20u l=0.18u ng=20 rfmode=1

* neutralization, each drain to its own unit's opposite gate
XCn_p d_p g_n cap_cmim w=2.8u l=2.8u
XCn_n d_n g_p cap_cmim w=2.8u l=2.8u

* gate bias, 20 kOhm keeps the feed off the RF gate
XRb_p vb_unit g_p vss rppd w=0.5u l=38u
XRb_n vb_unit g_n vss rppd w=0.5u l=38u

* series switch; the pmos well sits on vb so the core needs no vdd
XMs_n vb on vb_unit vss sg13_lv_nmos w=1u l=0.13u
XMs_p vb off vb_unit vb sg13_lv_pmos w=1u l=0.13u

* shunt switches ground an off unit's gates
XMg_p g_p off vss vss sg13_lv_nmos w=2u l=0.13u
XMg_n g_n off vss vss sg13_lv_nmos w=2u l=0.13u
.ends

.subckt core in_p in_n d1_p d1_n g2_p g2_n d2_p d2_n vb1 vb2 rep1 rep2
+ grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0 vss

* stage 1, groups of 1, 1, 2 and 4 units
XU0 in_p in_n d1_p d1_n vb1 grp_on0 grp_off0 vss core_unit
XU1 in_p in_n d1_p d1_n vb1 grp_on1 grp_off1 vss core_unit
XU2 in_p in_n d1_p d1_n vb1 grp_on2 grp_off2 vss core_unit
XU3 in_p in_n d1_p d1_n vb1 grp_on2 grp_off2 vss core_unit
XU4 in_p in_n d1_p d1_n vb1 grp_on3 grp_off3 vss core_unit
XU5 in_p in_n d1_p d1_n vb1 grp_on3 grp_off3 vss core_unit
XU6 in_p in_n d1_p d1_n vb1 grp_on3 grp_off3 vss core_unit
XU7 in_p in_n d1_p d1_n vb1 grp_on3 grp_off3 vss core_unit

* stage 2, overdrive about 0.15 V at 8 mA per side
* Kept as 16 slices of 160 um a side, because one wide RF instance
* is modelled with a gate delay that the sliced device does not show.
XM2_p0 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p1 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p2 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p3 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p4 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p5 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p6 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p7 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p8 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p9 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p10 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p11 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p12 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p13 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p14 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_p15 d2_p g2_p vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n0 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n1 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n2 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n3 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n4 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n5 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n6 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n7 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n8 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n9 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n10 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n11 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n12 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n13 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n14 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XM2_n15 d2_n g2_n vss vss sg13_hv_nmos w=160u l=0.45u ng=16 rfmode=1
XCn2_p d2_p g2_n cap_cmim w=20.6u l=20.6u
XCn2_n d2_n g2_p cap_cmim w=20.6u l=20.6u

* replicas: stage-1 finger geometry 1/80 of a side, stage-2 1/128
XR1 rep1 vb1 vss vss sg13_lv_nmos w=2u l=0.18u ng=2 rfmode=1
XR2 rep2 vb2 vss vss sg13_hv_nmos w=20u l=0.45u ng=2 rfmode=1
.ends
