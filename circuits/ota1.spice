* Gisvane loop-1 OTA: NMOS-input folded cascode, degenerated for a low Gm

.subckt ota1 vdd vss en inp inn out itail

* enable inverter
XMinv_p en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMinv_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* bias from the current drawn out of itail
* Wide PMOS at low current density keep the output branch out of triode at
* ss, 85 C, 1.08 V with low-resistance passives, where vb1 sits near 0.71 V.
* The drop across Rpc sets the fold sources' Vds near 0.15 V, and splits the
* 0.37 V left there between the fold sources and the cascodes.
XMpb pbias pbias vdd vdd sg13_lv_pmos w=512u l=1u ng=128
XRpc pbias itail vdd rhigh w=0.5u l=5u
XMpn ncasc pbias vdd vdd sg13_lv_pmos w=128u l=1u ng=32
XRnc ncasc nbias vss rhigh w=0.5u l=30u
XMnb nbias nbias vss vss sg13_lv_nmos w=4u l=2u

* split tails, Rdeg sets Gm near 4 uS for the loop's phase margin
XMtail_a src_a nbias vss vss sg13_lv_nmos w=4u l=2u
XMtail_b src_b nbias vss vss sg13_lv_nmos w=4u l=2u
XRdeg src_a src_b vss rhigh w=0.5u l=147u

* input pair
XMin_a fold_a inp src_a vss sg13_lv_nmos w=2u l=1u
XMin_b fold_b inn src_b vss sg13_lv_nmos w=2u l=1u

* fold sources and cascodes
XMfold_a fold_a pbias vdd vdd sg13_lv_pmos w=256u l=1u ng=64
XMfold_b fold_b pbias vdd vdd sg13_lv_pmos w=256u l=1u ng=64
XMpc_a mirror_a itail fold_a vdd sg13_lv_pmos w=256u l=0.5u ng=64
XMpc_b out itail fold_b vdd sg13_lv_pmos w=256u l=0.5u ng=64

* wide-swing NMOS mirror, diode on the inp side
XMnc_a mirror_a ncasc low_a vss sg13_lv_nmos w=4u l=1u
XMnc_b out ncasc low_b vss sg13_lv_nmos w=4u l=1u
XMm_a low_a mirror_a vss vss sg13_lv_nmos w=4u l=2u
XMm_b low_b mirror_a vss vss sg13_lv_nmos w=4u l=2u

* turn-on boost
* A skewed pair (1:8) fires only while inp sits more than about 0.1 V above inn,
* that is while the replica is still off, and then sources 11 uA into out.
* The degenerated pair alone would take over 15 us to lift vb1.
XMboost_tail boost_src nbias vss vss sg13_lv_nmos w=8u l=2u ng=2
XMboost_inp boost_gate inp boost_src vss sg13_lv_nmos w=2u l=1u
XMboost_ref vdd inn boost_src vss sg13_lv_nmos w=16u l=1u ng=8
XMboost_limit boost_gate pbias vdd vdd sg13_lv_pmos w=128u l=1u ng=32
XMboost_feed boost_feed pbias vdd vdd sg13_lv_pmos w=512u l=1u ng=128
XMboost_switch out boost_gate boost_feed vdd sg13_lv_pmos w=10u l=0.5u

* power-down, output to vss
XMoff_p pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMoff_n nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u
XMoff_out out en_b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
