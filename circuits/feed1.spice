* Gisvane stage-1 drain feed: PMOS current source with a slow loop on vdd1

.subckt feed1 vdd vdd1 sense en tail vss lite ready live ffwd

* enable and standby controls
XMen_inv_p en_b en vdd vdd sg13_lv_pmos w=4u l=0.13u
XMen_inv_n en_b en vss vss sg13_lv_nmos w=2u l=0.13u
XMlite_inv_p lite_b lite vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlite_inv_n lite_b lite vss vss sg13_lv_nmos w=0.5u l=0.13u
XMlive_inv_p live_b live vdd vdd sg13_lv_pmos w=1u l=0.13u
XMlive_inv_n live_b live vss vss sg13_lv_nmos w=0.5u l=0.13u

* series switch, opened with en low
* Stacked on the pass device it lifts the pass gate above its source when off,
* which takes the subthreshold leakage of the 12 mm device out of the off
* current at ff, 85 C. Wide enough to drop about 10 mV at 13 mA.
XMswitch src en_b vdd vdd sg13_lv_pmos w=6000u l=0.13u ng=600

* pass device
* Held in saturation by its 0.3 V drop, with its gate tied to its source at
* 10 MHz by its own gate capacitance, so vdd ripple reaches vdd1 only through
* ro and its drain capacitance. L = 1 um doubles ro over 0.5 um at the same Vsd.
XMpass vdd1 gate src vdd sg13_lv_pmos w=12000u l=1u ng=1200
XMgate_off gate en vdd vdd sg13_lv_pmos w=1u l=0.13u

* set point, 0.58 vdd, filtered
* The divider's foot is switched by en, so it draws nothing while off.
XRset_top vdd setpoint vss rhigh w=0.5u l=30.5u
XRset_bot setpoint set_foot vss rhigh w=0.5u l=42.5u
XMset_foot set_foot en vss vss sg13_lv_nmos w=2u l=0.13u
XCset setpoint vss cap_cmim w=82u l=82u

* vdd1 sensed at 0.8, which holds it near 0.73 vdd
XRsense_top sense sensed vss rhigh w=0.5u l=14.6u
XRsense_bot sensed sense_foot vss rhigh w=0.5u l=58.4u
XMsense_foot sense_foot en vss vss sg13_lv_nmos w=2u l=0.13u
XCsense sense sensed cap_cmim w=73u l=73u

* error amplifier, NMOS pair on the reference's 10 uA tail into a PMOS mirror
* When vdd1 rises the sense side takes more current and the mirror lifts the
* gate, which closes the pass device.
XMsense mirror sensed tail vss sg13_lv_nmos w=8u l=8u ng=2
XMref gate setpoint tail vss sg13_lv_nmos w=8u l=8u ng=2
XMmirror_d mirror mirror vdd vdd sg13_lv_pmos w=16u l=4u ng=2
XMmirror_o gate mirror vdd vdd sg13_lv_pmos w=16u l=4u ng=2

* tail share
* A third input at the set point takes half the tail, which keeps the loop's
* crossover under the vdd1 pole at light load. In standby (ready high, live
* low) a wider one takes the pair down to 1/8 of the tail, for the lower
* bleed. It waits for ready because at 1/8 the pair slews the pass gate down
* from vdd in about 35 us, far beyond the warm count.
XMshare vdd setpoint tail vss sg13_lv_nmos w=16u l=8u ng=4
XMshare_lite share_lite setpoint tail vss sg13_lv_nmos w=96u l=8u ng=24
XMshare_live share_mid live_b share_lite vss sg13_lv_nmos w=2u l=0.13u
XMshare_switch vdd ready share_mid vss sg13_lv_nmos w=2u l=0.13u

* bleed, about 0.9 mA while en is high, at most 0.5 mA in standby
XRbleed_a vdd1 bleed_a vss rppd w=1u l=8.2u
XMbleed_a bleed_a en vss vss sg13_lv_nmos w=4u l=0.13u
XRbleed_b vdd1 bleed_b vss rppd w=1u l=5.8u
XMbleed_b bleed_b en bleed_b2 vss sg13_lv_nmos w=8u l=0.13u
XMbleed_lite bleed_b2 bleed_gate vss vss sg13_lv_nmos w=8u l=0.13u
* The standby share of the bleed follows lite through about 10 us, so that a
* change of mode with en high does not step vdd1.
XRbleed_fade lite_b bleed_gate vss rhigh w=0.5u l=400u
XCbleed_fade bleed_gate vss cap_cmim w=73u l=73u

* ramp feed-forward
* The ramp sinks 1/50 of the keepers' current from ffwd, and its diode
* mirrors that into vdd1 beside the pass device, so the keepers' ramp brings
* its own supply and the loop trims the rest. Short devices keep the mirror's
* pole near 15 ns at the first count. The ratio is 45, under the 50 that would
* match, so that the pass device still carries part of the on-state load at
* every corner: at 53 the source gave more than the units draw at fast_cold,
* vdd1 rose 90 mV out of regulation and the burst gain stood 0.28 dB above the
* static mode's. In burst mode the diode idles at about 2 uA, so the first
* count does not start the mirror from cut-off.
XMff_diode ffwd ffwd src vdd sg13_lv_pmos w=48u l=0.3u ng=8
XMff_source vdd1 ffwd src vdd sg13_lv_pmos w=2160u l=0.3u ng=360
XRff_idle ffwd ff_idle vss rhigh w=0.5u l=184u
XMff_idle ff_idle lite vss vss sg13_lv_nmos w=1u l=0.13u

* holds for the nodes that en low leaves floating
* src hangs on vdd through 1 MOhm, so that the pass device's leakage still
* pulls it down until the gate is above its source, at under 1 uA.
XRsrc_hold src vdd vss rhigh w=0.5u l=368u
XMff_hold ffwd en src vdd sg13_lv_pmos w=1u l=0.13u
XRhold vdd1 vss vss rhigh w=0.5u l=74u
XRtail_hold tail vss vss rhigh w=0.5u l=368u
.ends
