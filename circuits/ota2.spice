* Gisvane loop-2 OTA: five-transistor OTA with split degenerated tails

.subckt ota2 vdd vss en inp inn out itail

* enable inverter
XMinv_p en_b en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMinv_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* bias from the current drawn out of itail
XMpb itail itail vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XMpn nbias itail vdd vdd sg13_lv_pmos w=4u l=1u
XMnb nbias nbias vss vss sg13_lv_nmos w=16u l=2u ng=4

* split tails, Rdeg sets Gm for about 150 kHz of crossover
* The output carries all 260 pF of loop 2 (vb2 sits behind only Rgate2), so
* Gm is five times what a 20 pF dominant capacitor needed.
* Four fingers of 4 um lower the tails' Vdsat to about 0.1 V.
XMtail_a src_a nbias vss vss sg13_lv_nmos w=16u l=2u ng=4
XMtail_b src_b nbias vss vss sg13_lv_nmos w=16u l=2u ng=4
XRdeg src_a deg_b vss rhigh w=0.5u l=30u

* input pair
* Thick-oxide devices for their higher threshold: the output (vb2, 0.70 V at
* fast_cold) sits 0.34 V below the inputs (vref), and Vgs - Vdsat of a thin
* device left its Vds only 46 to 49 mV above Vdsat there. Wide enough that the
* tails keep 57 mV over Vdsat at slow_cold, where the inputs are lowest.
XMin_a load_a inp src_a vss sg13_hv_nmos w=24u l=0.45u ng=4
XMin_b out inn src_b vss sg13_hv_nmos w=24u l=0.45u ng=4

* PMOS load in weak inversion for a low Vdsat, diode on the inp side
XMload_a load_a load_a vdd vdd sg13_lv_pmos w=8u l=1u
XMload_b out load_a vdd vdd sg13_lv_pmos w=8u l=1u

* turn-on boost
* A skewed pair (1:8) fires only while inp sits more than about 0.1 V above inn,
* that is while the replica is still off, and then sources about 44 uA into
* out, which slews the 260 pF there at about 0.17 V/us.
XMboost_tail boost_src nbias vss vss sg13_lv_nmos w=32u l=2u ng=8
XMboost_inp boost_gate inp boost_src vss sg13_lv_nmos w=2u l=1u
XMboost_ref vdd inn boost_src vss sg13_lv_nmos w=16u l=1u ng=8
XMboost_limit boost_gate itail vdd vdd sg13_lv_pmos w=4u l=1u
XMboost_feed boost_feed itail vdd vdd sg13_lv_pmos w=64u l=1u ng=16
XMboost_switch out boost_gate boost_feed vdd sg13_lv_pmos w=40u l=0.5u ng=4

* power-down, output to vss
* The series switch opens Rdeg, which would otherwise carry about 1.5 uA from
* the load through both input devices into the grounded output.
XMoff_deg deg_b en src_b vss sg13_lv_nmos w=1u l=0.13u
XMoff_p itail en vdd vdd sg13_lv_pmos w=1u l=0.13u
XMoff_n nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u
XMoff_out out en_b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
