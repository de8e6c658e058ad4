* Gisvane 2.44 GHz differential driver amplifier, top level
*
* The top is two halves joined at the replica and gate-bias nets, so that the
* loop bench can break each loop at its OTA input with the real loads around it.

.param xfmr_k=0.6

* the amplifier with its control logic in kit cells
.subckt gisvane in_p in_n out_p out_n en gain1 gain0 burst tx clk vdd vss
Xlogic en gain1 gain0 burst tx clk grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0
+ keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0
+ bias_en park lite fol_en hand_in hand_out ramp4 ramp3 ramp2 ramp1 ramp0 ready vdd vss control
Xsignal in_p in_n out_p out_n bias_en lite ready fol_en grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0
+ keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0
+ vb1c vb2 ct2b vbk ffwd rep1 rep2 vdd1 vdd1 feed_tail vdd vdd vdd vss gisvane_signal
Xbias bias_en rep1 rep2 rep1 rep2 vb1 vb2 vb1c ct2b vbk feed_tail ffwd burst fol_en hand_in hand_out park
+ ramp4 ramp3 ramp2 ramp1 ramp0 vdd vss gisvane_bias
.ends

* the same with the static view of the logic (burst tied low), which every
* bench of the static mode simulates: the full sequencer in kit cells costs
* about 2300 devices that the static mode never switches
.subckt gisvane_static in_p in_n out_p out_n en gain1 gain0 burst tx clk vdd vss
Xlogic en gain1 gain0 burst tx clk grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0
+ keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0
+ bias_en park lite fol_en hand_in hand_out ramp4 ramp3 ramp2 ramp1 ramp0 ready vdd vss control_static
Xsignal in_p in_n out_p out_n bias_en lite ready fol_en grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0
+ keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0
+ vb1c vb2 ct2b vbk ffwd rep1 rep2 vdd1 vdd1 feed_tail vdd vdd vdd vss gisvane_signal
Xbias bias_en rep1 rep2 rep1 rep2 vb1 vb2 vb1c ct2b vbk feed_tail ffwd burst fol_en hand_in hand_out park
+ ramp4 ramp3 ramp2 ramp1 ramp0 vdd vss gisvane_bias
.ends

* signal path: terminations, both pairs, keepers, transformers and decoupling
* The two centre-tap feeds have their own supply pins (vdd_s1, vdd_s2), which the
* top joins to vdd, so that a bench can put the supply tone on one path alone.
.subckt gisvane_signal in_p in_n out_p out_n bias_en lite ready fol_en grp_on3 grp_on2 grp_on1 grp_on0
+ grp_off3 grp_off2 grp_off1 grp_off0 keep_on3 keep_on2 keep_on1 keep_on0
+ keep_off3 keep_off2 keep_off1 keep_off0 vb1c vb2 ct2b vbk ffwd rep1 rep2
+ vdd1 feed_sense feed_tail vdd vdd_s1 vdd_s2 vss

* input termination, 50 Ohm a side
XRt_p in_p vss vss rppd w=10u l=1.66u
XRt_n in_n vss vss rppd w=10u l=1.66u

* neutralized pairs, with the wiring resistance of the drawn core in series
* at its ports (circuits/core_wiring.spice, which the decks include)
Xcore in_p in_n d1_p d1_n g2_p g2_n d2_p d2_n vb1c vb2 rep1 rep2
+ grp_on3 grp_on2 grp_on1 grp_on0 grp_off3 grp_off2 grp_off1 grp_off0 vss core_wiring

* stage-1 drain feed
* The thin-oxide drains must stay under 1.5 V up to the 1 dB point, so the
* centre tap is held at 0.75 vdd, which holds the peak under 1.5 V at ff,
* -20 C, 1.32 V.
Xfeed1 vdd_s1 vdd1 feed_sense bias_en feed_tail vss lite ready fol_en ffwd feed1
XCdec1 vdd1 vss cap_cmim w=116u l=116u

* vdd1 decoupling, about 500 pF of thin-oxide gate
* The pass device's drain junction and Cgd couple about 14 pF from vdd onto
* vdd1, so vdd1 needs far more than 20 pF to divide the tone down. The gate
* sees at most 1 V, and with en low the off pass device isolates it from vdd,
* so its tunnelling current does not reach the off current.
XCmos1 vss vdd1 vss vss sg13_lv_nmos w=20000u l=2u ng=2000
Xkeeper vdd1 vbk keep_on3 keep_on2 keep_on1 keep_on0 keep_off3 keep_off2 keep_off1 keep_off0 vss keeper

* interstage, primary fed from vdd1, secondary biased from vb2
* A 6.5 nH primary keeps the tank resistance low against the on units'
* output resistance, which sets the top gain step. The 1.2 nH secondary
* tunes with the stage-2 gates and the 0.55 pF a side that the extracted
* gate bus adds.
Xt1 d1_p d1_n vdd1 g2_p g2_n ct2 xfmr l1=6.5n l2=1.2n k={xfmr_k}
XCt1 d1_p d1_n cap_cmim w=10u l=10u

* Rd damps the stage-2 common mode, which the neutralization leaves
* with negative resistance from 1.7 to 4.5 GHz.
XRd ct2 ct2b vss rppd w=7u l=0.45u

* output transformer and PA interface; the 4.2 nH primary tunes with the
* stage-2 drains, Cn2 and the 0.5 pF a side of the extracted drain bus
Xt2 d2_p d2_n vdd_s2 out_p out_n vss xfmr l1=4.2n l2=5n k={xfmr_k}
XRct3 vdd_s2 ct3_rc vss rppd w=10u l=0.2u
XCct3 ct3_rc vss cap_cmim w=116u l=116u

* supply decoupling, 40 pF
XCdec2 vdd vss cap_cmim w=116u l=116u
XCdec3 vdd vss cap_cmim w=116u l=116u

* estimated wire loads on the RF nets outside the drawn core, from its
* edge to the terminations and transformers
Cw_in_p in_p vss 10f
Cw_in_n in_n vss 10f
Cw_d1_p d1_p vss 15f
Cw_d1_n d1_n vss 15f
Cw_g2_p g2_p vss 25f
Cw_g2_n g2_n vss 25f
Cw_d2_p d2_p vss 25f
Cw_d2_n d2_n vss 25f
Cw_out_p out_p vss 30f
Cw_out_n out_n vss 30f
.ends

* reference and replica gate-bias loops
* The reference feeds each replica drain (rep1, rep2); each OTA senses it at
* sense1, sense2, which the top joins to rep1, rep2.
.subckt gisvane_bias bias_en rep1 rep2 sense1 sense2 vb1 vb2 vb1c ct2b vbk feed_tail ffwd
+ burst fol_en hand_in hand_out park ramp4 ramp3 ramp2 ramp1 ramp0 vdd vss
Xref vdd vss bias_en rep1 rep2 itail1 itail2 feed_tail pline bias_ref
Xota1 vdd vss bias_en sense1 vref ota1_out itail1 ota1
Xota2 vdd vss bias_en sense2 vref ota2_out itail2 ota2

* vref, ratio 0.79 puts it 0.25 V under vdd at 1.2 V
* Its foot is switched by en. Left on, the divider was most of the off
* current, 15.6 uA at ss, 85 C, 1.08 V with fast passives.
XRvref_top vdd vref vss rhigh w=1u l=15.5u
XRvref_bot vref vref_foot vss rhigh w=1u l=58u
XMvref_foot vref_foot bias_en vss vss sg13_lv_nmos w=4u l=0.13u

* loop 1: dominant capacitor, then 20 kOhm and 10 pF to the gates
XCloop1 ota1_out vss cap_cmim w=116u l=116u
XRgate1 ota1_out vb1 vss rppd w=0.5u l=38u
XCgate1 vb1 vss cap_cmim w=82u l=82u

* loop 2
XCloop2 ota2_out vss cap_cmim w=116u l=116u

* vb2 decoupling, 40 pF of MIM and about 200 pF of thin-oxide gate
* Cn2 and Cgd couple the output tap's ripple onto the stage-2 gates in common
* mode, and at 40 pF that moved the stage-2 current more than the drain voltage
* did. Rgate2 stays small because any resistance in front of this much
* capacitance takes loop 2 under 45 degrees at fast_cold. With en low vb2 sits
* at vss, so the gate's tunnelling current does not reach the off current.
XRgate2 ota2_out vb2 vss rppd w=0.5u l=0.5u
XCgate2 vb2 vss cap_cmim w=164u l=164u
XCmos2 vss vb2 vss vss sg13_lv_nmos w=8000u l=2u ng=800

* burst ramp and the followers that hand the ramped gates back to vb1 and vb2
Xramp vdd vss pline ramp4 ramp3 ramp2 ramp1 ramp0 fol_en gate2 gatek ffwd ramp
Xburst vdd vss bias_en burst fol_en hand_in hand_out park pline gate2 gatek vb1 vb2 vb1c vbk ct2b
+ burst_bias

.ends
