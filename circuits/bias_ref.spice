* Gisvane bias reference: constant-gm beta multiplier with start-up and power-down

.subckt bias_ref vdd vss en iref1 iref2 itail1 itail2 itail3 pline

* enable inverter
XMinv_p en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMinv_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* beta multiplier, 10 uA a branch at typical, K = 4
XMn1 ngate ngate vss vss sg13_lv_nmos w=4u l=2u
XMn2 pgate ngate src vss sg13_lv_nmos w=16u l=2u ng=4
XRs src vss vss rppd w=1u l=38u
XMp1 ngate pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=4
XMp2 pgate pgate vdd vdd sg13_lv_pmos w=24u l=1u ng=4

* buffered gate line for the replica sources
* The wide sources couple every replica-drain step into their gate line.
* A separate diode keeps those kicks out of the beta multiplier.
XMcopy_n pline ngate vss vss sg13_lv_nmos w=4u l=2u
XMcopy_p pline pline vdd vdd sg13_lv_pmos w=24u l=1u ng=4

* replica sources, 6 um fingers at about 2.9 uA each keep Vdsat near 0.15 V
XMiref1 iref1 pline vdd vdd sg13_lv_pmos w=156u l=1u ng=26
XMiref2 iref2 pline vdd vdd sg13_lv_pmos w=132u l=1u ng=22

* OTA and feed tail sinks, 1:1 with the diode
XMtail1 itail1 ngate vss vss sg13_lv_nmos w=4u l=2u
XMtail2 itail2 ngate vss vss sg13_lv_nmos w=4u l=2u
XMtail3 itail3 ngate vss vss sg13_lv_nmos w=4u l=2u

* start-up
* The sense pull-down must stay well below the 5 uA mirror at every corner,
* or the injector would keep running after start.
XMsense_p sense pgate vdd vdd sg13_lv_pmos w=12u l=1u ng=2
XMsense_n sense en vss vss sg13_lv_nmos w=0.2u l=40u
XMinj_en inj en_b vdd vdd sg13_lv_pmos w=1u l=0.5u
XMinj ngate sense inj vdd sg13_lv_pmos w=1u l=1u

* power-down
XMoff_p pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMoff_copy pline en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMoff_n ngate en_b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
