Gisvane datasheet
=================

Gisvane is a 2.44 GHz differential driver amplifier for IHP SG13G2 at 1.2 V.
It takes a 100 Ohm differential signal and drives a power amplifier whose
input is 100 Ohm in parallel with 200 fF. Two neutralized common-source pairs
give the gain. Stage 1 has eight thin-oxide unit pairs in groups of 1, 1, 2
and 4 units, which a 2-bit gain code switches, and stage 2 is a thick-oxide
pair whose drains swing above the supply. Lumped transformers couple the
stages and drive the load. A beta-multiplier reference and two replica
gate-bias loops set both stages' currents, and en powers the whole block
down.

Unless a line says otherwise, every figure here comes from the
``signoff run signoff/gisvane.toml`` that ``make test`` made in ``.ci/run``
on a clean clone of commit a2c9775 (the sign-off run), with the core drawn, extracted and its
RF fingers joined, and the other blocks on their schematics. Figures marked
*model* come from the real-number SystemVerilog model, and figures marked
*schematic* from ``signoff sim signoff/gisvane.toml sparam noise model
--corner typ --samples 0 --schematic``, with the core on its schematic
netlist.

Error budget
------------

The budget splits the chain at the stage-2 gates. Stage 1 is taken from the
incident wave at the input to the stage-2 gates, with the terminations, Cc
and the interstage in place, and stage 2 from the gates to the load, so the
two gains in dB add up to the chain's S21 exactly. Compression is put
together by the cascade formula, 1/OP1 = 1/OP1\ :sub:`2` +
1/(G\ :sub:`2` OP1\ :sub:`1`), where OP1\ :sub:`1` is the stage-1 point
referred to the output. The allocation is the plan's, after the first
transistor cut doubled the stage-1 current (the Gisvane architecture,
sections Budgets and As built in the first transistor cut). The checks come
from the model bench, which simulates both blocks in place at every corner
and fits each stage's compression where that stage dominates (stage 1 at
code 0, stage 2 at code 3).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Item, code 3
     - Allocated
     - Typical
     - Worst corner
   * - Stage-1 gain
     - 8 dB
     - 6.56 dB
     - 5.23 dB (fast_cold)
   * - Stage-2 gain
     - 11 dB
     - 10.60 dB
     - 8.80 dB (slow_cold)
   * - Chain gain (limit 12 dB)
     - 19 dB
     - 17.18 dB
     - 16.26 dB (slow_cold)
   * - Stage-1 current
     - 12 mA
     - 11.34 mA
     - 7.19 to 12.33 mA
   * - Stage-2 current
     - 16 mA
     - 16.90 mA
     - 10.88 to 18.48 mA
   * - Supply power (limit 44 mW, typical only)
     - 34 mW
     - 35.3 mW
     - typical only
   * - Stage-1 1 dB point referred to the output
     - 15 dBm or more
     - 31.2 dBm
     - 28.6 dBm (slow_hot)
   * - Stage-2 output 1 dB point
     - 5.0 dBm, 3.5 dBm worst
     - 7.95 dBm
     - 5.91 dBm (slow_hot)
   * - Chain output 1 dB point by the cascade formula
     - 4.6 dBm, 3.1 dBm worst
     - 7.93 dBm
     - 5.89 dBm (slow_hot)
   * - Chain output 1 dB point, compression bench (limit 2 dBm)
     -
     - 8.10 dBm
     - 6.07 dBm (slow_hot)

The plan allocated 10 dB to stage 1 from its own gates, less 2 dB for Rt and
Cc, which is the 8 dB above, and 2 x 3 mA. The first cut doubled the
stage-1 current because the stage-2 gates are a lossy load (about 3.6 pF
with 12.8 mS a side), so the allocation carries 12 mA and 34 mW. The chain
lands 1.8 dB under its allocation at typical, 1.4 dB of it in stage 1, where
the stage-1 source wiring costs about 0.2 dB.

The stage-2 point is fitted to the whole code-3 compression, so it carries
the share of the stage-1 drains, whose swing is largest at code 3 (at
typical the stage-1 block loses 0.3 dB at the code-3 1 dB point). At code 0
the stage-1 block loses less than 1 dB up to about 15 dBm in, which is why
its fitted input point lies so high and why the cascade result agrees with
the compression bench.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Pin
     - Type
     - Function
   * - in_p, in_n
     - RF input
     - 100 Ohm differential, terminated on chip by 50 Ohm rppd to vss on each side, so the pins sit at 0 V
   * - out_p, out_n
     - RF output
     - into the PA input, 100 Ohm in parallel with 200 fF; the output transformer's secondary has its centre tap at vss
   * - en
     - CMOS input
     - high enables the reference, both bias loops and the gain decoder; low powers the block down and defines every decoder output
   * - gain1, gain0
     - CMOS inputs
     - gain code (table below); ignored while en is low. In burst mode a change is taken when two clk samples agree and reached in group steps
   * - burst
     - CMOS input
     - mode select. Low is the static mode, in which en and the gain pins act directly and tx and clk are ignored. High is the burst mode run by the sequencer on clk
   * - tx
     - CMOS input
     - burst mode only: high ramps the block up from standby to the code, low ramps it back down (synchronised to clk)
   * - clk
     - CMOS input
     - burst mode only: the radio's 16 MHz reference, gated by en and burst in the kit's latch clock gate, so it costs nothing in the static mode or with en low
   * - vdd
     - supply
     - 1.2 V nominal
   * - vss
     - ground
     -

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 20 20 20

   * - Code
     - gain1 gain0
     - Units on
     - S21, typical
     - S21, model
     - Noise figure estimate
   * - 3
     - 1 1
     - 8
     - 17.63 dB
     - 17.63 dB
     - 8.79 dB
   * - 2
     - 1 0
     - 4
     - 11.80 dB
     - 11.80 dB
     - 12.39 dB
   * - 1
     - 0 1
     - 2
     - 5.91 dB
     - 5.91 dB
     - 16.16 dB
   * - 0
     - 0 0
     - 1
     - -0.11 dB
     - -0.11 dB
     - 20.34 dB

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Sign-off corners
   * - Supply vdd
     - 1.08 to 1.32 V
     - 1.08, 1.20 and 1.32 V
   * - Temperature
     - -20 to 85 C
     - -20, 27 and 85 C
   * - Carrier
     - 2.4 to 2.5 GHz
     - 2.44 GHz
   * - Source
     - 100 Ohm differential
     -
   * - Load
     - 100 Ohm in parallel with 200 fF, differential
     -

The corners are typ (tt, 1.20 V, 27 C), slow_hot (ss, 1.08 V, 85 C),
slow_cold (ss, 1.08 V, -20 C) and fast_cold (ff, 1.32 V, -20 C). The slow
corners take the resistors, capacitors and bipolars at wcs and fast_cold at
bcs. Offsets and gain errors are untrimmed.

Results by corner
-----------------

The tables below hold the extracted core at each corner (the model rows
hold the model against the transistors of the same run), written by
``doc/results.py`` from the run folders of the sign-off run. The schematic
column of the README holds the same benches with the core on its schematic,
at typical. On the schematic at typical the model bench read 15.86 dB of
S21 at code 3 and a model error of 0.000 dB, and the noise bench
read 8.71 dB at code 3. The turn-on after en, on the circuit of a later
commit, is under Turn-on.

.. include:: results.rst

The isolation row also holds over the 30-sample mismatch run at typical,
and so do the gain row and the three gain steps (README). The start-up
benches read the reference within 0.006 % of its final value 2 us after the
supply ramp (en tied to vdd) and 2 us after a late en at every corner.

Absolute maximum input
----------------------

The compression bench steps the input at code 3 and records the drain peaks
of both stages. The absolute maximum input is the available input power at
which the first drain reaches the drain-source maximum of its model card
(1.5 V for the thin-oxide stage 1, 3.3 V for the thick-oxide stage 2). It
is -3.5 dBm at typical and -3.8 dBm at the worst corner
(fast_cold). Up to the output
1 dB point every drain stays inside its limit at every corner.

These figures hold at the four sign-off corners, and they are no rating
over the whole operating range. With slow transistors at 1.32 V and -20 C
and slow passives (``make max_input`` on commit a7aca6a, extracted core,
code 3), the stage-1 drains reach 1.5 V at -7.8 dBm, 1.9 dB above that
crossing's input 1 dB point (-9.7 dBm; 8.0 dBm out, 18.6 dB small-signal
gain), and 1.6 V, the value the lv model's own safe-operating check
uses, at -5.9 dBm (from the same run's drain peaks). Up to its
output 1 dB point the stage-1 drains peak at 1.41 V and the stage-2 drains
at 2.17 V there, inside their limits.

Supply rejection
----------------

A supply tone reaches the carrier through the two drain feeds. The stage-1
centre tap (vdd1) is fed by a PMOS current source whose loop holds it at
about 0.73 vdd and has no gain left at 10 MHz, with about 520 pF on vdd1,
and vb2 carries 240 pF against the output tap's ripple, which Cgd and Cn2
couple onto the stage-2 gates in common mode. The split bench puts the
10 mV, 10 MHz tone on one supply pin at a time (``make supply_split``,
slow_cold, extracted core, one tone period at 0 dBm out):

.. list-table::
   :header-rows: 1

   * - Path
     - With Rfeed1 (dBc)
     - Now (dBc)
     - Budget for -50 dBc (dBc)
   * - stage-1 feed
     - -51.4
     - -63.2
     - -62 or lower
   * - output centre tap
     - -48.9
     - -51.9
     - -55 or lower
   * - rest of vdd (logic, decoupling)
     - -82.6
     - -83.7
     - -66 or lower, with the bias
   * - bias blocks
     - -80.3
     - -83.3
     - -66 or lower, with the rest

The first column is the same bench on commit fb5facd, before the feed and
the stage-1 source wiring. Both drain paths are amplitude modulation in the
same phase, so they add. The output tap's share is now mostly what the
drain voltage does to stage 2 at a fixed current (design notes).

The gain's sensitivity to vdd at 10 MHz and the larger sideband, from the
supply_tone bench of the sign-off run (commit a2c9775):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sensitivity (dB/V)
     - Sideband (dBc)
   * - typ
     - 3.6
     - -51.8
   * - slow_hot
     - 3.7
     - -51.4
   * - slow_cold
     - 4.1
     - -51.2
   * - fast_cold
     - 3.7
     - -52.0

The sensitivity depends on the tone frequency, since the feed's loop and
the bias loops follow a slow supply. From ``make records`` at typical
(commit a2c9775) the transistors read -50.4 dBc at 1 MHz, -51.8 dBc at
10 MHz and -52.2 dBc at 50 MHz, and the model -50.2, -51.7 and -53.3 dBc.
Below about 1 MHz the loops follow the tone, and the model puts the sideband
at -46.7 dBc for a 100 kHz tone. The added capacitance is
0.04 mm2 of thin-oxide gate on vdd1, 0.016 mm2 on vb2 and 0.007 mm2 of MIM
at the feed's set point. With en low the off pass device isolates vdd1 and
vb2 sits at vss, so the gates' tunnelling current does not reach the off
current.

Coupling range
--------------

The transformers' k may lie anywhere from 0.5 to 0.7. ``make crossings``
runs the sparam, compression and supply-tone benches with both
transformers at each end, at every sign-off corner (extracted core). Every
gain, compression, stability and sideband limit holds at both ends. The
peak offset is held within 40 MHz at typical and k = 0.6 only, and moves
by about 70 MHz either way with k.

.. include:: k_table.rst

Supply current
--------------

The supply current at code 3 is read from the operating point of the chain
bench, and the supply power from its transient. Typical: 29.3 mA and
35.3 mW, against the 44 mW of the specification. Over the corners the
current runs from 18.9 to 32.1 mA. ``make crossings`` (design notes) read
43.7 mA and 57.8 mW at ff, 85 C, 1.32 V, the highest of any case. The
specification holds the supply power at typical only. The feed's bleed and
holds take about 0.9 mA of it at typical.

With en low the block draws 1.5 uA at typical and 2.2 uA at most over the
corners (slow_hot), from the en-late start-up bench, with the divider that
sets vref switched off. At ff, 85 C the pass device of the stage-1 feed
leaks 15.9 uA at 1.08 V and 24.4 uA at 1.32 V (design notes).

Turn-on
-------

The model bench raises en through 1 kOhm with a 1 ns edge while the supply
is up, at code 3, and records the supply current. The replica loops bring
both stages' gate bias up, and the stage-1 feed sets the time: its error
pair slews the pass gate with about 5 uA (design notes, static turn-on with
the mirror load). These figures come from ``signoff sim
signoff/gisvane.toml model --corner ... --samples 0`` on commit 17e311b,
with the core drawn and extracted and the other blocks on their schematics.
slow_cold is the slowest corner.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Supply current within 1 % of final after en
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - transistors, enable deck (fitted)
     - 8.385 us
     - 10.215 us
     - 12.239 us
     - 7.495 us
   * - model, fitted at the corner
     - 8.385 us
     - 10.216 us
     - 12.240 us
     - 7.496 us
   * - transistors, burst deck's static turn-on (no fit uses it)
     - 8.395 us
     - 10.208 us
     - 12.270 us
     - 7.520 us

The model's delay and first-order rise are fitted to pass 10 % and 99 % of
the enable deck's final current at the same times, so the first two rows
agree by construction. The burst deck turns the whole top on from the off
state in its own transient (section Burst mode), and the model is within
0.12 % (typ), 0.08 % (slow_hot), 0.25 % (slow_cold) and 0.32 % (fast_cold)
of it. The typical fit is model/params_typ.txt, which chip simulations
use, and the model bench compares that file's turn-on with the burst
deck's at typical (row model_committed_turn_on, at most 5 %). A radio
sequence that transmits at full gain at every corner waits for the
slow_cold time after en.

Burst mode
----------

With burst high the sequencer runs the block on clk, the radio's 16 MHz
reference. Between packets the RF stages are parked with the reference and
both loops running on their replicas, and tx brings them up and down again.
Stage 2 and the keepers ramp on together as a current, one count of 22 a
clk, and the stage-1 groups then step on one every four clk up to the gain
code, each step swapping keeper current for unit current. A change of the
gain pins during a burst steps the groups the same way.

.. list-table::
   :header-rows: 1
   :widths: 14 26 16 18 26

   * - State
     - Entered by
     - RF stages
     - Bias
     - Supply current
   * - off
     - en low (burst high or low)
     - off
     - off
     - at most 15 uA, clk running
   * - warm
     - en rising with burst high
     - parked
     - reference and loops settling on their replicas
     - rising to standby
   * - standby
     - 192 clk after the reset release (ready high)
     - parked
     - settled, holding vb1 and vb2
     - at most 1 mA, clk running
   * - ramp up
     - tx high in standby, after its two synchroniser flip-flops
     - stage 2 and keepers ramped on, then the groups stepped to the code
     - held, ramped gates driven by followers
     - rising, at most 3 mA a clk
   * - on
     - the last group step
     - on at the code
     - vb1 and vb2, followers handed back
     - as in the static mode
   * - ramp down
     - tx low
     - groups stepped off, then stage 2 and keepers ramped off
     - held
     - falling back to standby

The figures below come from the burst deck (benches/burst.sp) that the
model bench runs at each corner, with the core extracted and the other
blocks on their schematics, in ``signoff sim signoff/gisvane.toml model
--corner ... --samples 0`` on the files of commit 079e40a (design runs of
this circuit; ``make test`` runs the same deck). The standby and off
currents come from the standby bench of the sign-off run of commit d650b5a
on the same circuit. The deck runs the control logic's gate-level netlist
in Icarus beside ngspice, and the logic's own supply current (about 17 uA
in warm at typical) is not included. The output is read in carrier windows
at set times: before the first group step and after each one, 4 us after
tx rises and falls, and in the on state.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Burst timing, from en or tx
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
   * - ready after en
     - 12.12 us
     - 12.12 us
     - 12.12 us
     - 12.12 us
   * - supply current 10 % to 90 %, code 3 / code 0
     - 1.04 / 1.08 us
     - 1.07 / 1.10 us
     - 1.12 / 1.16 us
     - 0.98 / 1.02 us
   * - output 10 % to 90 % of on, code 3
     - 0.76 us
     - 0.76 us
     - 0.77 us
     - 0.75 us
   * - output within 0.5 dB of on, code 3, window after tx
     - 3.11 us
     - 3.11 us
     - 3.11 us
     - 3.11 us
   * - output 4 us after tx against on, code 3 / code 0
     - +0.07 / -0.02 dB
     - -0.10 / -0.03 dB
     - -0.23 / -0.07 dB
     - +0.15 / +0.00 dB
   * - on state against the static mode, code 3 / code 0
     - +0.018 / +0.008 dB
     - +0.010 / +0.003 dB
     - -0.007 / -0.006 dB
     - +0.013 / +0.009 dB
   * - supply current 90 % to 10 % after tx falls, code 3 / code 0
     - 1.08 / 1.12 us
     - 1.15 / 1.19 us
     - 1.15 / 1.20 us
     - 1.02 / 1.07 us
   * - end of the ramp down (10 %) after tx falls, code 3 / code 0
     - 3.00 / 2.24 us
     - 3.01 / 2.25 us
     - 3.00 / 2.24 us
     - 3.00 / 2.24 us
   * - output 4 us after tx falls against on, code 3 / code 0
     - -91.2 / -74.1 dB
     - -82.3 / -64.6 dB
     - -81.8 / -65.3 dB
     - -92.9 / -75.8 dB

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Burst currents
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
   * - standby, clk running (limit 1 mA)
     - 0.66 mA
     - 0.49 mA
     - 0.58 mA
     - 0.78 mA
   * - off, burst high, clk running (limit 15 uA)
     - 0.89 uA
     - 0.47 uA
     - 1.00 uA
     - 1.18 uA
   * - on, code 3 / code 0
     - 29.8 / 30.7 mA
     - 19.2 / 19.6 mA
     - 28.4 / 29.2 mA
     - 32.6 / 33.7 mA
   * - largest change from one clk to the next, both codes (limit 3 mA)
     - 2.15 mA
     - 1.42 mA
     - 1.90 mA
     - 2.80 mA

Ready rises on the 194th clk edge after en, two edges for the reset release
and 192 counts, so it is fixed in clk and the same at every corner. The
groups step 35, 39, 43 and 47 clk after tx, and the output at code 3
settles at the same window at every corner. At code 0 the single group
comes on at the first of those steps.

Two of the burst's project rows are missed and stand in signoff/pending.
vdd1 leaves its on-state value by 166 to 263 mV through the ramps and the
group steps (limit 50 mV), and vb1 4 us after tx is 3.7 mV at typical and
10.4 mV at slow_hot from its on value (limit 2 mV), because the swaps of
keeper current for unit current are not current-neutral. The design notes
give the cause and what was tried. The highest vdd1 in a burst is 1.13 V at
fast_cold, under the 1.5 V drain-source maximum of the stage-1 devices.

.. image:: burst_typ.png

One burst at code 3 at typical from the same deck (``make burst_plot``).
The dots are the carrier windows, and the grey line is tx falling. The
supply current is the mean over each clk period.

Chip model
----------

model/gisvane_model.sv is a real-number SystemVerilog model on the complex
envelope at 2.44 GHz. It runs in Icarus Verilog and in Verilator. For an
incident input wave x it gives the voltage y across the load:

* stage 1, input-referred: u = x rapp(\|x\|; a1, p1) exp(j phi(\|x\|; a1, phimax1))
* code and supply: v = G(code) u (1 + s_mag (vdd - vdd0)) exp(j s_phase (vdd - vdd0))
* stage 2, output-referred: y = g_on(t) v rapp(\|v\|; a2, p2) exp(j phi(\|v\|; a2, phimax2))

with rapp(A; a, p) = (1 + (A/a)\ :sup:`2p`)\ :sup:`-1/2p` and
phi(A; a, phimax) = phimax (A/a)\ :sup:`2` / (1 + (A/a)\ :sup:`2`).
G(code) = 2 / (A + B/Z0 + C Z0 + D) is worked out from the product of the
stage-1 block's chain matrix for that code and the stage-2 block's chain
matrix. A product of the two blocks' own gains would miss the chain by
14.9 dB at typical (design review, DR2), because the stage-2 gates
reflect almost all of what reaches them. Stage 1 compresses before the
code's gain and stage 2 after it, so each code compresses at its own input
level (DR12). g_on is 0 while bias_en is low, and after it rises stays 0
for t_delay and then rises as 1 - exp(-(t - t_delay)/tau).

The model sits on the chip's pins (en, gain1, gain0, burst, tx, clk) and
runs the control logic's own RTL inside it, rtl/control.sv with the kit's
clock gate, so the static decode and the burst sequencer are the chip's.
In burst mode the stage-1 groups that are on pick G(code) as in the static
mode, the output is scaled by sqrt(ramp/22) while the stage-2 follower is
on, since its gain follows gm and the ramp is linear in current, and the
output is zero while stage 2 is parked or no group is on. settled then also
waits for the sequencer's ON state. model/burst_tb.sv runs one burst at a
gain code and prints ready's delay after en and the gain's rise, settling
and fall around tx.

The model's burst logic leaves reset on a falling edge of en or burst, so a
testbench drives en low from x with a statement at or after time 0, as at
power-up. With en declared as 0 there is no such edge, and the sequencer
stays unknown: a copy of model/burst_tb.sv with en declared as 0 ran in
Icarus at code 3 and gave no output before tx fell. The chip's flip-flops
reset on the level of their reset input and need no edge.

The model bench (``measure/model_bench.py``, a command bench of
signoff/gisvane.toml) does this at every corner. It runs these ngspice decks
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, two at a time beside the
burst deck:

* benches/model_sparam.sp: S-parameters at 2.44 GHz of the chain and of a
  copy split at the stage-2 gates (joined at dc through 1 H), for every code,
  and of the chain at vdd +/- 20 mV,
* benches/model_compression.sp at code 3 and at code 0, with the input
  stepped in 1.5 dB steps and the input, stage-2 gate and output recorded,
* benches/model_enable.sp, the supply current as en rises,
* benches/model_supply.sp, the gain against ripple on vdd with the bias
  nodes free and held,
* benches/burst.sp, the burst deck of the section above, with the control
  netlist in Icarus beside ngspice.

It fits the parameters, writes them to model.params in its run folder, runs
the model in Icarus (model/probe_tb.sv) at the transistors' own inputs and
prints the comparison. ``make model_params`` copies the typical fit to
model/params_typ.txt, which the logic bench uses. A corner takes about
7 min, the burst deck's time.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Model against the transistors
     - Typical
     - Worst corner
   * - Gain error at code 3 (limit 0.5 dB)
     - 0.000 dB
     - 0.000 dB
   * - Gain error at code 0
     - 0.004 dB
     - 0.006 (fast_cold) dB
   * - Output 1 dB point error, code 3
     - 0.15 dB
     - 0.20 (slow_hot) dB
   * - AM-PM error at the code-3 1 dB point
     - 1.36 deg
     - 3.77 (slow_cold) deg
   * - Output error at the code-0 1 dB input
     - 0.43 dB
     - 1.25 (slow_cold) dB

The code-3 gain agrees to the last digit because the chain and the cascade
of its two halves are the same small-signal circuit. The code-0 gain is off
by a few thousandths of a dB because the stage-2 matrix is taken at code 3
for every code.

In burst mode the model runs through the same burst as the deck, with en
and tx at the same phase to clk, and is sampled at the deck's carrier
windows. The settling row compares the window from which each stays within
0.5 dB of its on state (limit 0.5 us). These come from the model bench runs
named in the burst section.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Model in burst mode, code 3
     - typ
     - slow_cold
     - slow_hot
     - fast_cold
   * - ready after en, transistors / model
     - 12.123 / 12.120 us
     - 12.123 / 12.120 us
     - 12.123 / 12.120 us
     - 12.123 / 12.120 us
   * - output 10 % to 90 %, transistors / model
     - 0.760 / 0.750 us
     - 0.760 / 0.750 us
     - 0.775 / 0.750 us
     - 0.749 / 0.750 us
   * - settled window after tx, transistors / model
     - 3.108 / 3.108 us
     - 3.108 / 3.108 us
     - 3.108 / 3.108 us
     - 3.108 / 3.108 us
   * - model's own settling time after tx
     - 2.933 us
     - 2.933 us
     - 2.933 us
     - 2.933 us
   * - largest difference in the windows after the first group step
     - 0.26 dB
     - 0.19 dB
     - 0.43 dB
     - 0.29 dB

The transistors' output 10 % to 90 % time is interpolated between windows
0.25 us apart. The windows after the first three group steps read up to
0.43 dB under the static codes' gains while vdd1 and the bias are still
settling from the steps, which the model leaves out. Each thermometer state of the
groups is a static code, so the model takes the group steps' gains from its
static fit and their times from the RTL, and nothing more is fitted to the
burst.

Long records
~~~~~~~~~~~~

``make records`` uses the model on the typical fit for what is too long for
CI, and checks each curve at one transistor point. Its run on commit a2c9775
gave:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Record, typical
     - Model
     - Transistors
     - Error
   * - Output 1 dB point, code 3
     - 7.94 dBm
     - 8.11 dBm
     - 0.17 dB
   * - Output 1 dB point, code 0
     - 7.94 dBm
     - 8.73 dBm
     - 0.79 dB
   * - Larger sideband at 1 MHz, 0 dBm out
     - -50.2 dBc
     - -50.4 dBc
     - 0.2 dB
   * - Larger sideband at 10 MHz, 0 dBm out
     - -51.7 dBc
     - -51.8 dBc
     - 0.1 dB
   * - Larger sideband at 50 MHz, 0 dBm out
     - -53.3 dBc
     - -52.2 dBc
     - 1.1 dB

The code-0 record misses by about 1 dB. At code 0 the stage-1 unit expands
by up to 0.8 dB before it compresses (its gain rises with a gate swing of
several hundred millivolts), which a Rapp stage cannot follow, and the
stage-2 fit carries the stage-1 drain compression of code 3 into every
code. The model's supply term has two first-order sections, fitted at
every corner, because the loops and the feed follow a slow supply and the
decoupling holds vdd1 and vb2 against a fast one. Its sidebands then span
7.1 dB from 100 kHz to 100 MHz. At 50 MHz the transistors' upper sideband is
the larger one and the model's lower, which an envelope model without
memory of the RF chain's response 50 MHz off the carrier does not follow;
the amplitude and phase modulation depths agreed within 0.3 and 0.6 dB in
the run that set up the fit.
The model's AM-PM is weaker than the
transistors'. At the code-3 1 dB point the transistors turn by 1.4 degrees
at typical and 5.4 degrees at slow_cold, the model by 0.05 and 1.7 degrees,
and at code 0 they turn by about 5 degrees near their 1 dB point at
typical.

Logic
-----

rtl/gain_ctrl.sv decodes the gain pins into the four groups, grp_on =
{en g1 g0, en g1, en (g1 + g0), en} from group 3 down to group 0, with
grp_off its complement and bias_en = en. rtl/sequencer.sv runs the burst
states on the gated clk, and rtl/control.sv joins both behind the clock
gate and the reset release. Yosys maps them to kit cells for the transistor
runs (circuits/control.spice, and circuits/control_static.spice with burst
tied low for the static benches). The logic bench (scripts/logic_bench.sh)
runs the model, which holds the same RTL, in Icarus and in Verilator at
every code with en high and low, and checks the groups, the model's gain
and phase per code against the Python cascade of the same parameters, a
zero output with en low and the turn-on. In both simulators it also runs
tests/cases/sequencer_tb.sv on the control top with the kit's cell models:
every pin on every clk through a burst at each code, en's phase against clk
over a whole period and within 0.1 ns of either edge, gain changes in a
burst, tx toggled in the ramp and the group steps, en low in a burst, clk
stopped and restarted, and burst changed with en high. The Icarus reset
test holds en low with every other pin at x and then z and counts unknown
outputs of the control top, its flip-flops and the model.

The control top (rtl/control.sv with the sequencer, the decoder and the
kit's latch clock gate) also goes through the kit's stock OpenROAD flow
(flow/run.sh) with clk as a real 62.5 ns clock, propagated through the
clock gate and its tree of nine buffers after CTS. The static outputs are
combinational from en and the gain pins, so they are still timed against a
virtual 20 ns clock of the register bank that drives those pins, with
4 ns input and output delays. tx and the gain pins are cut at the first
flip-flop of their synchronisers, and en and burst at the clock gate and
the two release flip-flops, which exist to take them at any time. What is
left of the reset is reset_n, released by the second release flip-flop on
the gated clock into the 35 sequencer flip-flops, and its recovery and
removal are timed. OpenSTA reads the flow's one parasitic extraction at the
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries with a 5% derate on
cells and nets. The figures below are from the logic bench and the flow
run in the sign-off (``make test``); the flow figures come from
``flow/run.sh`` on the same files, run once while designing (commit
b85292c), in about 80 s on two cores.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Logic figure
     - Result
     - Limit
   * - Failed checks, Icarus and Verilator
     - 0
     - 0
   * - Unknown outputs in the reset test
     - 0
     - 0
   * - Worst setup slack, slow and fast
     - 10.468 ns
     - at least 0
   * - Worst hold slack, slow and fast
     - 0.119 ns
     - at least 0
   * - Worst recovery slack of reset_n, slow and fast
     - 60.495 ns
     - at least 0
   * - Worst removal slack of reset_n, slow and fast
     - 0.264 ns
     - at least 0
   * - Router violations
     - 0
     - 0

The worst setup path is the static one from burst to ramp[2] against the
bank's clock. The tightest hold is on the back-to-back synchroniser
flip-flops at the fast corner, which the flow's hold repair keeps above
0.1 ns. The logic bench also carries a planted sequencer that sets the
groups to the whole code in one step (tests/faults), which fails about
900 of its checks in each simulator.

Curves
------

.. image:: s21_codes.png

S21 of every code at typical and of code 3 at the other corners, from
``make touchstone`` (extracted core).

.. image:: am_curves.png

AM-AM and AM-PM of the model at every code, from ``make records``. The
dashed lines are the transistors' output 1 dB points at codes 3 and 0.

.. image:: sidebands.png

The larger supply-tone sideband of the model against tone frequency, with
the transistor points at 1, 10 and 50 MHz, from ``make records``.

.. image:: core_layout.png

The drawn core (``make layout_picture``).

``make plots`` redraws the first three from the runs named above.

S-parameter files
-----------------

``make touchstone`` writes the S-parameters of every code at every corner
as Touchstone files, build/touchstone/gisvane_CORNER_codeN.s2p, 0.1 to
10 GHz, 100 Ohm differential on both ports, with the PA capacitance inside
port 2. They are made from the extracted core and are not kept in the
repository.
