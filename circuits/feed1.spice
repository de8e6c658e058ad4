* Gisvane stage-1 drain feed: PMOS current source with a slow loop on vdd1

.subckt feed1 vdd vdd1 sense en tail vss lite ffwd

* pass device
* Held in saturation by its 0.3 V drop, with its gate tied to vdd at 10 MHz
* by its own gate capacitance, so vdd ripple reaches vdd1 only through ro
* and its drain capacitance. L = 1 um doubles ro over 0.5 um at the same Vsd.
XMpass vdd1 gate vdd vdd sg13_lv_pmos w=12000u l=1u ng=1200

* set point, 0.58 vdd, filtered
* The divider's foot is switched by en, so it draws nothing while off.
XRset_top vdd setpoint vss rhigh w=0.5u l=30.5u
XRset_bot setpoint set_foot vss rhigh w=0.5u l=42.5u
XMset_foot set_foot en vss vss sg13_lv_nmos w=2u l=0.13u
XCset setpoint vss cap_cmim w=82u l=82u

* vdd1 sensed at 0.8, which holds it near 0.74 vdd
* The error pair's output sits near vdd - 0.5 V. Dividing both inputs
* down keeps the pair out of triode at slow_hot, where its Vgs is lowest.
XRsense_top sense sensed vss rhigh w=0.5u l=14.6u
XRsense_bot sensed sense_foot vss rhigh w=0.5u l=58.4u
XMsense_foot sense_foot en vss vss sg13_lv_nmos w=2u l=0.13u

* error pair, its 10 uA tail sunk by the reference
* When vdd1 rises the set-point side loses current and its load lifts the
* gate, which closes the pass device.
XMsense vdd sensed tail vss sg13_lv_nmos w=8u l=1u ng=2
XMref gate setpoint tail vss sg13_lv_nmos w=8u l=1u ng=2
XRload vdd gate vss rhigh w=0.5u l=37u

* bleed, about 0.9 mA while en is high
* With only 150 uA of load the loop kept 30 to 43 degrees of margin, and
* stage 1 draws nothing until vb1 is up, so the feed always carries the bleed.
XRbleed vdd1 bleed_foot vss rppd w=1u l=3.4u
XMbleed_switch bleed_foot en vss vss sg13_lv_nmos w=4u l=0.13u

* holds for the nodes that en low leaves floating
* With en low the pass device, the bleed and the reference's sink are all off,
* so vdd1 (with the interstage primary) and the pair's tail would float, and
* the operating point of an en-low deck does not converge at slow_cold.
XRhold vdd1 vss vss rhigh w=0.5u l=74u
XRtail_hold tail vss vss rhigh w=0.5u l=368u
* ramp feed-forward input, a replica of the pass device that the ramp's
* current copy pulls on
XMreplica ffwd ffwd vdd vdd sg13_lv_pmos w=120u l=1u ng=12
.ends
