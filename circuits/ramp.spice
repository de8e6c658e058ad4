* Gisvane burst ramp: binary current DAC on the replica gate line into stage-2 and keeper replicas

* one DAC bit, n fingers of the replica sources' geometry behind a pmos switch
* An off bit holds its source's drain at vdd, which would otherwise float.
.subckt ramp_bit vdd vss pline bit out n=1 wf=6u
XMinv_p bit_b bit vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMinv_n bit_b bit vss vss sg13_lv_nmos w=0.5u l=0.13u
XMsource drain pline vdd vdd sg13_lv_pmos w={wf*n} l=1u ng={n}
XMswitch out bit_b drain vdd sg13_lv_pmos w=2u l=0.13u
XMrest drain bit vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends

.subckt ramp vdd vss pline ramp4 ramp3 ramp2 ramp1 ramp0 live gate2 gatek ffwd

* stage-2 ramp, 22 fingers at code 22, equal to iref2
XS0 vdd vss pline ramp0 gate2 ramp_bit n=1
XS1 vdd vss pline ramp1 gate2 ramp_bit n=2
XS2 vdd vss pline ramp2 gate2 ramp_bit n=4
XS3 vdd vss pline ramp3 gate2 ramp_bit n=8
XS4 vdd vss pline ramp4 gate2 ramp_bit n=16

* pre-bias while live: a quarter finger, which holds gate2 about 50 mV under
* the first count's level from the unpark on. The stage-2 follower then lifts
* the stage-2 gates from vss in the unpark's clk, where they draw 1/88 of the
* full ramp, and the first count moves them by about 50 mV. From vss at the
* first count they lagged by two clk at fast_cold and caught up in one, a
* 3.2 mA step of the supply current.
XSl vdd vss pline live gate2 ramp_bit n=1 wf=1.5u

* keeper ramp, 23 fingers at code 22
* The diode sits at its own gate voltage, not at the replica's 0.96 V, so it
* needs about 23 fingers where XR1 takes 26 to land on vb1 with the groups
* off. The upper bits are rounded so that code 22 (bits 4, 2, 1) sums to 23.
XK0 vdd vss pline ramp0 gatek ramp_bit n=1
XK1 vdd vss pline ramp1 gatek ramp_bit n=2
XK2 vdd vss pline ramp2 gatek ramp_bit n=4
XK3 vdd vss pline ramp3 gatek ramp_bit n=9
XK4 vdd vss pline ramp4 gatek ramp_bit n=17

* pre-bias of the keeper gates while live, a quarter finger as on gate2
XKl vdd vss pline live gatek ramp_bit n=1 wf=1.5u

* replica diodes, the geometry of the core's XR2 and XR1
XD2 gate2 gate2 vss vss sg13_hv_nmos w=20u l=0.45u ng=2
XDk gatek gatek vss vss sg13_lv_nmos w=2u l=0.18u ng=2

* feed-forward to the stage-1 feed, 1/50 of the keepers' 320 um
XMffwd ffwd gatek vss vss sg13_lv_nmos w=6.4u l=0.18u ng=4

* code 0 detect, both diodes pulled to vss while not live
* Without it a diode with no current keeps whatever its gate held when the
* ramp came down, and its leakage takes microseconds to drain it.
XMz_p4 z4 ramp4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMz_p3 z3 ramp3 z4 vdd sg13_lv_pmos w=1u l=0.13u
XMz_p2 z2 ramp2 z3 vdd sg13_lv_pmos w=1u l=0.13u
XMz_p1 z1 ramp1 z2 vdd sg13_lv_pmos w=1u l=0.13u
XMz_p0 zero ramp0 z1 vdd sg13_lv_pmos w=1u l=0.13u
XMz_n4 zero ramp4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMz_n3 zero ramp3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMz_n2 zero ramp2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMz_n1 zero ramp1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMz_n0 zero ramp0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMlive_p live_b live vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMlive_n live_b live vss vss sg13_lv_nmos w=0.5u l=0.13u
XMpull2 gate2 zero pull2_mid vss sg13_lv_nmos w=1u l=0.13u
XMpull2_live pull2_mid live_b vss vss sg13_lv_nmos w=1u l=0.13u
XMpullk gatek zero pullk_mid vss sg13_lv_nmos w=1u l=0.13u
XMpullk_live pullk_mid live_b vss vss sg13_lv_nmos w=1u l=0.13u
.ends
