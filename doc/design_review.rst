Design review
=============

The plan was reviewed before design work by reading and hand calculation,
and a second reading of the plan against the specification followed. The
first transistor cut was then read as netlists and waveforms (DR13 to
DR16), and the change that repaired it, which adds a supply feed, was read
against the specification and the plan alone (DR17 to DR20). The drawn
and extracted core was read against its netlists (DR21 to DR23), and the
PMOS drain feed for stage 1 was read against the specification and the plan
alone (DR29 to DR34). DR24 to DR26 and DR28 come from the reading of the
burst plan, DR35 to DR44 from the reading of the feed as landed and of the
burst plan on it, and DR45 to DR52 from a reading of the feed, ramp,
follower and sequencer plan against the specification and that plan before
those circuits were drawn up. DR27 is the plan's own finding on the supply lever. The
table keeps each fault that held, its severity, the fix carried into the
design and the test or run that covers it. Severity is high where a row of
the specification would fail at some corner and medium where a figure would
read wrong.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The supply-tone paths come from one 10 mV tone, so their sidebands add
       in amplitude. The stage-1 drains sit on vdd, and at L = 0.13 um the
       drain term alone costs -48 to -57 dBc, which puts the sum at -39 to
       -42 dBc.
     - high
     - Budget by amplitude sum, stage-1 units at L = 0.18 um, and the vdd to
       gain sensitivity printed at every corner.
     - sidebands row at every corner, supply_tone.vdd_sensitivity_db_per_v
   * - DR2
     - A product of stage gains across the unmatched stage-2 gate interface
       misses the chain gain by several dB.
     - high
     - The model cascades both blocks' full two-port data at 2.44 GHz, each
       block simulated in place with the chain split at the stage-2 gates.
     - model_agreement row at every corner; model.stage_product_error_db
       prints what a product of the two gains would miss (about 15 dB at
       typical); tests/test_model_fit.py cascades a known mismatched pair
   * - DR3
     - Off units' Cc load the 25 Ohm input node and on units' output
       conductance loads the tank, so the gain steps drift from 6 dB.
     - high
     - Cc about 3.5 times the unit gate capacitance, L = 0.18 um, steps
       checked at typical first.
     - gain_step rows at typical, steps printed at every corner
   * - DR4
     - One input level for the supply-tone run leaves slow_hot far below
       0 dBm out, so the sideband reads optimistic.
     - medium
     - A pre-run levels the input for 0 dBm at each corner, and the run
       fails beyond 0.2 dB.
     - supply_tone.pout_dbm at every corner
   * - DR5
     - At slow_hot a five-transistor OTA cannot reach the vb2 needed by a
       stage 2 with a large overdrive.
     - high
     - Stage 2 sized for an overdrive of 0.15 V or less, ota2 with a low
       Vdsat PMOS load, OTA output headroom printed.
     - loop2_phase_margin row, ota2_headroom project row
   * - DR6
     - At fast_cold the OTA inputs sit near 1.07 V, so a five-transistor
       ota1 cannot pull vb1 down to about 0.45 V.
     - high
     - ota1 is an NMOS-input folded cascode.
     - loop1_phase_margin row, ota1_headroom project row
   * - DR7
     - The stage-2 common mode sees the cross-coupled Cn2 as a second Cgd and
       no load from either transformer, so it can grow at 1.7 to 4.5 GHz.
       Differential K cannot see it, and an AC analysis gives finite numbers
       for an unstable circuit.
     - high
     - Damping resistor Rd at the interstage centre tap, a local RC at the
       output centre tap, coupled half-windings in the transformer model,
       and a defined common-mode figure with a limit (below).
     - cm_damping project row at every corner and code
   * - DR8
     - A start-up figure taken between two late samples passes a reference
       that never started, and ngspice's transient fallback hides a failed
       operating point.
     - medium
     - The error is scored against the started operating point, a second
       case raises en late, and every bench fails on the fallback.
     - startup row, measure/op_log.py in every bench's post script
   * - DR9
     - The 20 kOhm and 10 pF gate filter looks resistive above 0.8 MHz and
       leaves the loops with negative phase margin.
     - medium
     - A dominant capacitor of about 20 pF on each OTA output, sized at
       fast_cold.
     - loop phase margin rows at fast_cold
   * - DR10
     - The common-mode check had no definition and no limit, so an
       amplifier whose common mode grows slowly could pass every row.
     - high
     - The figure is the lowest damping ratio of the stage-2 gate common
       mode over 0.1 to 10 GHz and every code, read from the phase slope
       of the driving-point impedance at each resonance. A growing mode
       reads below zero. The project row asks for 0.2 or more at every
       corner.
     - cm_damping project row
   * - DR11
     - A capacitance-only extraction leaves out the gate, drain and source
       wiring resistance of the wide stage-2 devices. Beside a transformer Q
       of 10 this can cost up to 3 dB where the 1 dB margin of the
       extracted gain row is not enough.
     - high
     - layout/core.py works out the gate, drain and source wiring resistance
       of both pairs from the squares and cuts of the drawn metal and writes
       them into circuits/core_wiring.spice, which every deck places in series
       at the core's ports. After the via rows and wider straps of the second
       drawing they are 0.22 Ohm at each stage-2 gate, 0.20 Ohm at each
       stage-2 drain, 0.60 Ohm at each stage-1 drain and 0.20 Ohm at vss.
     - every row of signoff/gisvane.toml that simulates the extracted core,
       and core_isolation in signoff/core.toml
   * - DR12
     - A model that compresses its input before the gain code puts the
       1 dB point at the same input level for every code, so code 0 reads
       several dB low in compression.
     - medium
     - The model compresses stage 1, applies the code's gain, then
       compresses stage 2, and one compressed point at code 0 is compared
       with the transistors.
     - model.code0_compression_error_db at every corner, printed (no row),
       and the code-0 record of ``make records`` in the datasheet
   * - DR13
     - At the output 1 dB compression point the thin-oxide stage-1 drains
       peak at 1.67 V at typical and higher at fast_cold, over the 1.5 V
       drain-source maximum of the lv model card, because the interstage
       steps the stage-2 gate swing up about three times onto drains at
       vdd.
     - high
     - Interstage primary from 12 to 6.5 nH, and the primary centre tap fed
       through Rfeed1 (about 22 Ohm) with its own 20 pF, so the drains sit
       about 0.26 V below vdd.
     - stage1_voltage and stage2_voltage project rows on the compression
       bench at every corner
   * - DR14
     - The code-3 response peaked at 2.28 GHz at typical and 2.20 GHz at
       fast_cold, so 2.44 GHz sat on the upper skirt with 0.7 to 1.1 dB of
       ripple over the band.
     - medium
     - The 6.5 nH primary with a 150 fF trim capacitor centred the peak on
       the schematic. On the extracted core, whose gate and drain buses add
       about 0.5 pF a side, the interstage secondary is 1.2 nH and the
       output primary 4.2 nH. The sparam bench prints the peak's offset and
       the ripple of every code.
     - tank_centring project row at typical, ripple printed at every corner
   * - DR15
     - Both drain supplies carry the 10 MHz tone into the carrier as AM, and
       the worst corner read -41.5 dBc against -40 dBc.
     - medium
     - A bench that puts the tone on one supply path at a time found the
       stage-2 gate coupling, through Cn2 and Cgd, as the largest term. The
       vb2 filter capacitor grew from 10 to 40 pF. The stretch row is still
       missed after three attempts, which the design notes record.
     - sidebands and sidebands_stretch rows, supply_split bench in
       benches/design.toml
   * - DR16
     - The on units' output resistance loaded the interstage tank, so the
       top step read 5.20 dB at typical and 4.74 dB at ff, 85 C, 1.08 V.
     - medium
     - Lower tank resistance from the 6.5 nH primary, and a drain level that
       holds at every code (DR17).
     - gain_step rows at typical, the mismatch step rows, crossings run
   * - DR17
     - With the feed resistor alone, the drop follows the current of the
       units that are on, so at code 2 the drains sit about 0.12 V higher
       than at code 3, and the fast_cold peak reaches about 1.55 V.
     - high
     - A keeper draws each off group's current from the feed node through
       a device of the group's width biased from vb1.
     - compression at fast_cold and code 2, once outside CI (design notes)
   * - DR18
     - The supply tone was checked only at the four corners, while the
       drains sit lowest at ss, 85 C, 1.08 V with fast passives, where the
       output conductance moves most with the drain voltage.
     - medium
     - The crossings run includes that case, and the split bench reports
       the stage-1 share.
     - crossings run (design notes)
   * - DR19
     - The feed resistor carries up to about 19 mA at ss, 85 C with fast
       passives, 0.39 mA per um of a 50 um strip, with no rating given.
     - medium
     - Drawn 100 um wide, which halves the current density.
     - netlist
   * - DR20
     - The stage-1 replica's drain is regulated to 0.79 vdd while the main
       drains sit at vdd less the feed drop, a few percent of systematic
       current error at the corners.
     - low
     - None. With a 0.26 V drop the two differ by less than 0.05 V at every
       corner.
     - chain and sparam rows at every corner

   * - DR21
     - The wiring netlist gave the stage-1 sources the stage-2 return
       (0.20 Ohm) where the drawing gives 2.46 Ohm common and 0.42 Ohm a
       side for the difference current, and left out the 17 Ohm branch from
       each coupling capacitor to its gate. With about 80 mS a side that is
       about 0.3 dB of gain, and the common drop shifts the units' bias.
     - medium
     - The joined extraction carries the stage-1 source network and the gate
       branches as resistors, with the values that layout/core.py works out.
       The gain fell 0.23 dB at typical and the peak moved 2.6 MHz, so no
       capacitor was retuned. Rpc in ota1 moved to 5 um for the 30 mV that
       the common drop adds to vb1.
     - every row on the extracted core; tests/test_rf_devices.py
   * - DR22
     - Every row was judged at k = 0.6, while the specification allows 0.5
       to 0.7, which moves both tanks and the interstage ratio.
     - medium
     - k of both transformers is a corner parameter, and the crossings run
       takes k = 0.5 and 0.7 at the four corners for the sparam, compression
       and supply-tone benches. The datasheet has a table by k.
     - ``make crossings`` (design notes), doc/k_table.rst
   * - DR23
     - The model's gain error read 0.000 dB at every corner because the
       chain and the cascade of its halves are one small-signal circuit, so
       the row tested arithmetic, not the fitted supply term.
     - medium
     - The model bench also compares the model's code-3 gain at the far end
       of the supply range, through the fitted supply term, with the
       transistors at that supply.
     - model_cross_supply row at every corner
   * - DR24
     - A sequencer in kit flip-flops has no defined state at an operating
       point, so every bench that starts from one (sparam with its ``alter``
       of the gain pins, noise, loop, compression, supply_tone, chain) would
       measure a state it did not choose.
     - high
     - A mode pin. With burst low the block is as before, with no flip-flop
       in the path of any static state, and the specification's rows are
       judged there. The static benches run the logic's static view (burst
       tied low), which ``make netlist`` checks against the RTL.
     - every existing row; burst.match_db; control_static_tb
   * - DR25
     - Parked, the keepers are off, so the first group step would switch on
       group 0 and the keepers of groups 1 to 3 at one edge, 12 mA at once.
     - high
     - All eight keepers ramp with stage 2, and each group step swaps keeper
       current for unit current.
     - burst.clk_step_ma, burst.rise_us
   * - DR26
     - Charging the stage-2 gates from the 60 pF on vb2, and the stage-1
       gates from vb1, sags both loops' outputs by about 0.1 V.
     - high
     - The ramped gates are charged by followers with their own current and
       handed back to vb1 and vb2; vb1 and vb2 are read at ready and 4 us
       after tx.
     - burst.vb1_ready_mv, vb2_ready_mv, vb1_burst_mv, vb2_burst_mv
   * - DR27
     - An RC on vdd1 needs about 2 nF for 10 dB at 10 MHz behind 25 Ohm,
       0.17 mm2 of thin-oxide gate whose tunnelling breaks the off current.
     - high
     - A PMOS feed opened by en carries the stage-1 current, so vdd1 and its
       500 pF of MOS capacitance are isolated from vdd while en is low. The
       same capacitor behind Rfeed1 read 28.9 uA of off current at typical.
     - off_current row at every corner; split bench
   * - DR28
     - A running 16 MHz reference on about 20 flip-flops draws about 7 uA
       with en low, and an off current read from an operating point cannot
       see it.
     - medium
     - clk gated by en (and burst) in the kit's latch clock gate ahead of
       every flip-flop; the off and standby currents are read from a
       transient with clk running.
     - burst_off_current and standby_current rows (standby bench)
   * - DR29
     - The proposed feed rejected only 0 to 3 dB at 10 MHz at slow_cold,
       because the pass device's Cgd makes its gate follow vdd1 by about 5%,
       so with gm of about 0.15 S the feed looks like about 100 Ohm there.
     - high
     - About 500 pF of thin-oxide gate on vdd1 in the same change. The split
       bench then read -64.2 dBc on the feed path, against -62 dBc budgeted.
     - split bench and sidebands row at every corner
   * - DR30
     - With stage 1 drawing almost nothing (en high before vb1 is up, or
       every group parked) the feed loop had 12 to 31 degrees of phase
       margin, and at ff, 85 C the pass device's own leakage exceeds the
       load, so vdd1 rises towards vdd.
     - medium
     - A bleed of about 0.9 mA from vdd1 to vss, switched by en.
     - feed_light_phase_margin row at every corner
   * - DR31
     - The pass gate is slewed by the error pair's tail alone (about 10 uA
       into about 95 pF), so a 12 mA load step from light load pulls vdd1
       down for several microseconds (9.5 us to settle at ss, -20 C), which
       a burst ramp of stage 2 and the keepers would do.
     - high for a burst ramp, low in the static mode
     - None in this change. The burst mode must size the feed's gate drive
       or pre-bias the gate before its ramp.
     - start-up bench (vb1 and vb2 settling printed); the burst bench
   * - DR32
     - With 1.24 nF on vdd1 the full-load phase margin fell to 48 degrees,
       and to 20 to 34 degrees between 0.1 and 1 mA of load.
     - medium
     - 500 pF, with the pass device's Cgd splitting the poles. The loop
       bench reads 76 to 81 degrees at full load and 52 to 54 degrees with
       stage 1 off.
     - feed_phase_margin and feed_light_phase_margin rows
   * - DR33
     - The error pair's offset put vdd1 36 to 51 mV under its set point at
       1.08 V, and the set-point device sat at the edge of triode there.
     - low
     - Both inputs divided down and the tail sunk by the reference; vdd1 is
       0.71 to 0.74 vdd over the corners.
     - feed_setpoint and feed_headroom rows
   * - DR34
     - In 2 of about 200 probe runs the operating point settled in a
       nonphysical state (set point at -4.5e14 V, vdd1 at 1.185 V under
       12 mA), which the check for a transient fallback does not see.
     - low
     - The loop bench holds vdd1 over vdd between 0.70 and 0.78 at every
       corner.
     - feed_setpoint row
   * - DR35
     - From a long off, stage 1 starts faster than the feed's 10 uA tail
       slews the pass gate, so vdd1 fell to 0.21 V at slow_cold 4 us after
       en, and a burst ramp puts the same 12 mA on vdd1.
     - high for the burst ramp, medium for en
     - The feed's gate drive sized for the ramp (feed-forward of the ramp
       current); the static turn-on time and the lowest vdd1 after it first
       reaches its set point are printed.
     - burst.vdd1_deviation_mv; burst.en_turn_on_us, vdd1_static_low_v
   * - DR36
     - The feed's 0.9 mA bleed alone takes the standby current to about
       1.35 mA against 1 mA.
     - high
     - A smaller bleed while lite is high (the whole burst), and the error
       pair at 1/8 of its tail in standby.
     - standby_current and feed_standby_phase_margin rows
   * - DR37
     - The 12 mm thin-oxide pass device leaks 16 to 24 uA at ff, 85 C with
       its gate at vdd, and no sign-off corner is fast and hot.
     - medium
     - A wide series PMOS opened by en above the pass device.
     - off current at the ff, 85 C crossings in ``make crossings``
   * - DR38
     - Each stage-1 gate reaches its ring through one Via1 cut.
     - low
     - A row of cuts, with the drawn bias blocks.
     - not built yet (listed in signoff/pending)
   * - DR39
     - ota1 keeps 40 mV of headroom at ss, 85 C, 1.08 V with fast passives.
     - low
     - The output branch's PMOS and their bias doubled in width for less
       Vdsat: 43 mV at that crossing (loop bench), still short of 50 mV.
     - ota1 headroom at that crossing in ``make crossings`` (listed)
   * - DR40
     - At the standby end of the ramp the error pair pulls the pass gate
       down with 5 to 6.5 uA, while the gate needs 30 to 65 uA, so vdd1
       collapses as at en. The standby table had the replicas at twice their
       current and left out the MOS capacitor's leakage.
     - high
     - The ramp's current is fed forward: a source beside the pass device,
       mirrored from a diode on the ramp's 1/50 copy of the keepers'
       current, carries the keepers' ramp, and the error pair trims the
       rest. Charge into the pass gate was tried first (design notes).
     - burst_vdd1 row (listed as missed at the group steps)
   * - DR41
     - The error amplifier's DC gain of about 4.4 moves vdd1 by 30 to 50 mV
       between standby and full load.
     - high
     - A PMOS mirror load for a gain of about 30 or more.
     - feed_load_shift row (loop.vdd1_shift_mv)
   * - DR42
     - A group step is not current-neutral: the keeper's gate grounds in
       under 1 ns while each unit gate charges through 20 kOhm, and the
       stepped gates take their charge from vb1's 10 pF.
     - high
     - The keeper's gate fades through a resistor matched to the units' time
       constant, and the step follower holds vb1c through the steps. On the
       extracted core the swap is still not neutral in current, because
       loop 1 lifts vb1 against the units' common source wiring, which the
       keepers do not share (design notes).
     - burst.clk_step_ma, burst.vdd1_deviation_mv (listed as missed)
   * - DR43
     - A follower ramp of the gate voltage gives a square-law current that
       rises in the last 20 to 40% of the ramp, about 7 mA in one clk.
     - medium
     - The ramp is in current: a binary DAC of the reference's source
       fingers into diode replicas of XR2 and XR1, one count a clk up to 22.
     - burst.rise_us, burst.clk_step_ma
   * - DR44
     - en both opens the clock gate and releases the reset, so a rise in
       clk's high half can give a runt edge or a release on different edges.
     - medium
     - The kit's latch clock gate, and the reset released through two
       flip-flops on the gated clock.
     - logic bench (en phase swept against clk)
   * - DR45
     - A feed-forward that holds a standing current on the pass gate moves
       vdd1 through the error pair's small gm in every state.
     - high
     - The feed-forward reaches the gate as charge only (through a
       capacitor), idle between ramps.
     - loop.vdd1_shift_mv; burst.vdd1_deviation_mv
   * - DR46
     - Stepping the bleed from its standby to its on value at the ramp's
       first edge moves vdd1 by tens of mV in one clk.
     - medium
     - The standby bleed stays through the whole burst (lite is en and
       burst).
     - burst.vdd1_deviation_mv
   * - DR47
     - A ramp diode at its own gate voltage runs at a different Vds from the
       replica it stands in for, so at the hand-over the gate steps.
     - medium
     - The diode's finger count is trimmed for the replica's current at its
       own Vds, and the hand-over waits 2 clk (hand_in) and 4 clk
       (hand_out).
     - burst.vb1_burst_mv, vb2_burst_mv, clk_step_ma
   * - DR48
     - vb1c feeds the stage-1 replica, so a step follower between vb1 and
       vb1c while disabled leaves loop 1 open.
     - high
     - vb1c is held on vb1 through a pmos switch until the follower is on
       and settled, and handed over at hand_out.
     - loop.pm1_deg; burst.vb1_ready_mv
   * - DR49
     - With ct2b switched, Rd's far end loses its ground above 1 GHz and the
       stage-2 common mode is left undamped.
     - high
     - About 20 pF of MIM on ct2b in every state.
     - sparam.cm_damping at every corner
   * - DR50
     - Group 3's eight gates take about 2 pC when they switch on, which a
       class-A follower of a few tens of uA cannot give within a step.
     - high
     - The step follower drives about 10 pF of its own. Capacitors in each
       keeper that handed the charge to vbk were built and removed, since
       they coupled the supply onto vb1c (design notes).
     - burst.vdd1_deviation_mv, burst.clk_step_ma (both listed as missed)
   * - DR51
     - A burst match against a static run with different windows compares
       different settling.
     - medium
     - The static reference window runs in the same transient, with the
       same lead and measured cycles, after the static turn-on.
     - burst.match_db
   * - DR52
     - The standby budget left out the gate leakage of the MOS capacitor on
       vb2, so a bleed of 0.5 mA would not fit at every corner.
     - medium
     - Bleed in standby at most about 0.4 mA.
     - standby_current row
   * - DR53
     - The committed typical fit kept an older circuit's turn-on (3.87 us
       against 8.39 us), since no run compared it with the transistors.
     - medium
     - Fit regenerated; the model bench runs the committed fit at typical.
     - model_committed_turn_on row
   * - DR54
     - The absolute maximum input, stated from the sign-off corners, read as
       a rating; slow transistors at 1.32 V and -20 C reach 1.5 V 4 dB lower.
     - medium
     - Datasheet gives that crossing's figure.
     - make max_input (outside CI)

The feed's review was made with the specification, the plan and the
proposed netlists alone, by hand calculation and probe decks of the feed by
itself. It also found sound the polarity of the loop and its margin at full
load, no peaking of the supply transfer, the pass device's saturation at
every corner, every device within its voltage maximum, the off current, the
leakage of the MOS capacitor while on (12 to 148 uA), start-up from either
order of supply and en, and the feed's noise on vdd1 (4 nV/rtHz at 10 MHz).
It also noted that the proposed top carried the coupling parameter of DR22
without saying so.
DR20 no longer holds as written: vdd1 sits at 0.73 vdd while the replica's
drain is held at 0.79 vdd, 0.06 to 0.08 V apart, which the gain rows at every
corner cover.

The common-mode figure was checked once outside CI by a sparam run at
typical (``signoff sim signoff/gisvane.toml sparam --corner typ --samples 0``,
schematic) with Rd replaced by a near short (an rsil strip of about
0.14 Ohm). The stage-2 common mode stayed damped (0.65), because the gate
input of the wide hv devices is itself lossy at these frequencies. The row
stays in place to catch any later change that removes that loss.
