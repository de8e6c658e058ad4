* Gisvane stage-1 current keeper: off groups' current drawn from the feed

* one keeper device for a group, gate on vbk while keep_on is high
* A group's units charge their gates through 20 kOhm, so their current comes
* on over several ns. The keeper's gate is discharged through rfade to match,
* and the swap leaves little charge on vdd1. It turns on through the switch
* alone, because the units' gates are grounded at once.
.subckt keeper_group vdd1 vb on off vss w=40u ng=40 rfade=470u sw=1u
XMk vdd1 gate vss vss sg13_lv_nmos w={w} l=0.18u ng={ng}

* series switch, pmos well on vb as in the core units
XMs_n vb on gate vss sg13_lv_nmos w={sw} l=0.13u
XMs_p vb off gate vb sg13_lv_pmos w={sw} l=0.13u

* shunt switch and fade resistor hold the keeper off while its group is on
XRfade gate fade vss rhigh w=0.5u l={rfade}
XMg fade off vss vss sg13_lv_nmos w=2u l=0.13u
.ends

* Each keeper has the width of both sides of its group (20 um a unit side) and
* sits at the interstage centre tap, where there is no swing, so the current
* through the stage-1 feed, and the drains' dc level, hold at every code.
.subckt keeper vdd1 vbk keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0 vss
XK0 vdd1 vbk keep_on0 keep_off0 vss keeper_group w=40u ng=40 rfade=472u sw=1u
XK1 vdd1 vbk keep_on1 keep_off1 vss keeper_group w=40u ng=40 rfade=472u sw=1u
XK2 vdd1 vbk keep_on2 keep_off2 vss keeper_group w=80u ng=80 rfade=236u sw=2u
XK3 vdd1 vbk keep_on3 keep_off3 vss keeper_group w=160u ng=160 rfade=118u sw=4u
.ends
