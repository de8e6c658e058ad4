* Gisvane stage-1 current keeper: off groups' current drawn from the feed

* one keeper device for a group, gate on vb1 while the group is off
.subckt keeper_group vdd1 vb on off vss w=40u ng=40
XMk vdd1 gate vss vss sg13_lv_nmos w={w} l=0.18u ng={ng}

* series switch, pmos well on vb as in the core units
XMs_n vb off gate vss sg13_lv_nmos w=1u l=0.13u
XMs_p vb on gate vb sg13_lv_pmos w=1u l=0.13u

* shunt switch holds the keeper off while its group is on
XMg gate on vss vss sg13_lv_nmos w=2u l=0.13u
.ends

* Each keeper has the width of both sides of its group (20 um a unit side) and
* sits at the interstage centre tap, where there is no swing, so the current
* through the stage-1 feed resistor, and the drains' dc level, hold at every code.
.subckt keeper vdd1 vb1 grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0 vss
XK0 vdd1 vb1 grp_on0 grp_off0 vss keeper_group w=40u ng=40
XK1 vdd1 vb1 grp_on1 grp_off1 vss keeper_group w=40u ng=40
XK2 vdd1 vb1 grp_on2 grp_off2 vss keeper_group w=80u ng=80
XK3 vdd1 vb1 grp_on3 grp_off3 vss keeper_group w=160u ng=160
.ends
