# Gisvane

Gisvane is a 2.44 GHz differential driver amplifier for IHP SG13G2 at 1.2 V.
It takes a 100 Ohm differential signal and drives a power amplifier whose
input is 100 Ohm in parallel with 200 fF. Two neutralized common-source pairs
give the gain: eight thin-oxide unit pairs in stage 1, switched in groups of
1, 1, 2 and 4 units by a 2-bit gain code, and a thick-oxide pair in stage 2
whose drains swing above the supply. Lumped centre-tapped transformers couple
the stages and the output. A beta-multiplier reference and two replica
gate-bias loops set both stages' currents.

The block has two modes, chosen by the burst pin. With burst low it is a
static amplifier: en and the gain pins act directly, and tx and clk are
ignored. With burst high a sequencer in kit cells, clocked by the radio's
16 MHz reference on clk, keeps the block parked in a standby of well under
1 mA between packets and ramps it up when tx rises: stage 2 and the keepers
ramp on together as a current, one count a clk, then the stage-1 groups step
on one every four clk. tx low runs the same path back down.

```
   vdd --feed1 (PMOS, loop)-- vdd1 (520 pF, keeper)        vdd --Rct3-- 20 pF
                                  |                            |
 in_p  --Rt--+           Xt1 (6.5 nH : 1.2 nH)        Xt2 (4.2 nH : 5 nH) -- out_p
 in_n  --Rt--+                    |                            |          -- out_n
             |                    |                            |
       stage 1: 8 lv units      stage 2: hv pair, 16 slices a side
       Cc, cross-coupled Cn1    cross-coupled Cn2
       groups 1,1,2,4           gates fed from vb2 through Rd
             |                          |
            vb1                        vb2
             |                          |
   ota1 (folded cascode)      ota2 (five-transistor)
       ^ rep1 (1/80 replica)      ^ rep2 (1/128 replica)
       |                          |
   bias_ref (beta multiplier, start-up, power-down)   vref = 0.79 vdd

   en, gain1, gain0, burst, tx, clk --> control (kit cells: decoder, clock gate, sequencer)
        --> group and keeper switches, bias_en, park, ramp code, hand-over controls

   ramp (binary DAC on the reference's gate line) --> diode replicas of XR2 and XR1
        --> followers --> ct2b (Rd's far end) and vbk (keepers), handed back to vb2 and vb1
        --> 1/50 copy on ffwd --> feed1's mirrored source beside its pass device
```

The stage-1 drains are fed from vdd through a PMOS current source
(circuits/feed1.spice) whose slow loop holds the interstage centre tap
(vdd1) at about 0.73 vdd, so that the thin-oxide drains stay under their
1.5 V maximum up to the 1 dB point. At 10 MHz the loop has no gain left and
the pass device's gate follows vdd, so a supply tone reaches vdd1 only
through the device's output conductance and capacitance, against about
520 pF of MIM and thin-oxide gate on vdd1. vb2 carries 240 pF for the same
reason, because Cgd and Cn2 couple the output tap's ripple onto the stage-2
gates. The keeper (circuits/keeper.spice) draws each switched-off group's
current from vdd1, so the feed carries the same current at every gain code.

## The drawn core

![Core layout](doc/core_layout.png)

`layout/core.py` draws circuits/core.spice with the kit's PCells
(`make layout`, build/gds/core.gds, not committed): the eight stage-1 unit
pairs in a row whose groups (1, 1, 2, 4) are symmetric about its centre,
each unit's Cn1 crossing to the other side's drain the same way on both
sides, the stage-2 slices interleaved p, n with a dummy at each end and
Cn2 at the two ends of the row turned 180 degrees from each other, and
each replica beside its pair in the same orientation. It is 576.6 by
145.5 um. The script also works out the wiring resistance of the gate, drain
and source paths from the squares and cuts that it draws, and writes
circuits/core_wiring.spice, which every deck places in series at the core's
ports: 0.22 Ohm at each stage-2 gate, 0.20 Ohm at each stage-2 drain,
0.60 Ohm at each stage-1 drain, 0.02 Ohm at each input and 0.20 Ohm at vss.
The core has one vss net, so the stage-1 return cannot be a port resistor.
The script writes it to build/gds/core_inner_wiring.txt instead, and
layout/rf_devices.py places it inside the joined extraction: 0.42 Ohm a side
for the difference current and 2.04 Ohm common, 2.46 Ohm in all from the
stage-1 sources to the vss port, and 17.2 Ohm from each coupling capacitor
to its gate. The schematic view has none of these.

Magic's extraction (capacitance only) gives one device for every finger of
the RF transistors. `make extract` joins those fingers back into the
schematic's devices with rfmode=1 (layout/rf_devices.py), keeping every
extracted capacitor; that netlist is the extracted core of every row in
signoff/gisvane.toml. signoff/core.toml judges the core's own isolation on
Magic's netlist as it is. Why the two differ, and by how much, is in
doc/design_notes.rst.

## Results

The schematic column comes from
`signoff sim signoff/gisvane.toml sparam compression supply_tone startup startup_late loop chain noise model --corner typ --samples 0 --schematic`
(core on its schematic netlist, with the port wiring resistance but not the
inner stage-1 wiring, which only the extraction carries). The extracted
columns come from the `signoff run signoff/gisvane.toml` that `make test`
made in `.ci/run` on a clean clone of commit a2c9775, over the four corners
(typ, slow_hot, slow_cold, fast_cold), with the core drawn, extracted and
its fingers joined, and every other block on its schematic; signoff labels
these rows "on the schematic" because the other blocks have no layout. The
tanks are tuned for the extracted core, so the schematic column reads high
in frequency.

| Bench | Figure | Schematic, typ | Extracted core, typ | Extracted core, worst (corner) | Limit |
|---|---|---|---|---|---|
| sparam | S21 at 2.44 GHz, code 3 | 15.86 dB | 17.18 dB | 16.26 dB (slow_cold) | at least 12 dB |
| sparam | S21 over 30 mismatch samples | | | 16.43 dB (typ) | at least 12 dB |
| sparam | highest S12, 2.4 to 2.5 GHz, every code | -70.4 dB | -72.2 dB | -59.0 dB (slow_hot) | -30 dB or better |
| sparam | highest S12 over 30 mismatch samples | | | -72.0 dB (typ) | -30 dB or better |
| sparam | lowest Rollett K, 0.1 to 10 GHz | 564 | 426 | 91 (slow_hot) | above 1 |
| sparam | highest delta, 0.1 to 10 GHz | 0.46 | 0.52 | 0.55 (slow_hot) | below 1 |
| sparam | gain steps, code 3 to 2, 2 to 1, 1 to 0 | 6.29, 6.19, 6.16 dB | 5.65, 5.82, 5.98 dB | typical only | 5 to 7 dB |
| sparam | gain steps over 30 mismatch samples | | | 5.57 to 5.83, 5.75 to 5.93, 5.90 to 6.05 dB (typ) | 5 to 7 dB |
| sparam | code-3 peak less 2.44 GHz | +95.6 MHz | -7.7 MHz | typical only | within 40 MHz |
| sparam | stage-2 common-mode damping ratio | 1 (no resonance) | 1 | 1 | at least 0.2 |
| compression | output 1 dB compression point | 7.90 dBm | 8.10 dBm | 6.07 dBm (slow_hot) | at least 2 dBm |
| compression | stage-1 drain peak up to the 1 dB point | 1.262 V | 1.282 V | 1.356 V (fast_cold) | at most 1.5 V |
| compression | stage-2 drain peak up to the 1 dB point | 2.071 V | 2.083 V | 2.382 V (fast_cold) | at most 3.3 V |
| compression | available input at which the first device reaches its maximum | -2.8 dBm | -3.5 dBm | -3.8 dBm (fast_cold) | printed |
| supply_tone | larger sideband, 10 mV at 10 MHz on vdd, 0 dBm out | -53.5 dBc | -51.8 dBc | -51.2 dBc (slow_cold) | -40 dBc or lower (stretch -50 dBc) |
| supply_tone | gain sensitivity to vdd at 10 MHz | 2.5 dB/V | 3.6 dB/V | 4.1 dB/V (slow_cold) | printed |
| chain | gain at 2.44 GHz, whole circuit, code 3 | 15.85 dB | 17.15 dB | 16.24 dB (slow_cold) | at least 12 dB |
| chain | supply power, code 3 | 35.6 mW | 35.3 mW | typical only | at most 44 mW |
| loop | phase margin, loop 1 | 71.1 deg | 74.8 deg | 71.8 deg (fast_cold) | at least 45 deg |
| loop | phase margin, loop 2 | 89.4 deg | 89.4 deg | 89.1 deg (slow_cold) | at least 45 deg |
| loop | phase margin, stage-1 feed loop | 77.7 deg | 78.3 deg | 75.9 deg (fast_cold) | at least 45 deg |
| loop | phase margin, stage-1 feed loop with stage 1 off | 53.7 deg | 53.7 deg | 52.1 deg (slow_cold) | at least 45 deg |
| loop | OTA headroom (Vds - Vdsat), ota1 | 92 mV | 92 mV | 57 mV (slow_hot) | at least 50 mV |
| loop | OTA headroom (Vds - Vdsat), ota2 | 182 mV | 182 mV | 59 mV (slow_cold) | at least 50 mV |
| loop | feed headroom (Vds - Vdsat) | 144 mV | 145 mV | 87 mV (slow_hot) | at least 50 mV |
| loop | vdd1 over vdd | 0.736 | 0.736 | 0.716 (slow_cold) | 0.70 to 0.78 |
| startup | reference error 2 us after the supply ramp, en tied to vdd | 0.0004 % | 0.0004 % | 0.0043 % (slow_hot) | at most 1 % |
| startup_late | reference error 2 us after en, en raised 2 us after the ramp | 0.0061 % | 0.0059 % | 0.0059 % (typ) | at most 1 % |
| startup_late | supply current with en low, from the transient | 1.5 uA | 1.5 uA | 2.2 uA (slow_hot) | at most 15 uA |
| sparam | S11 and S22 at 2.44 GHz, code 3 | -17.0, -20.1 dB | -16.5, -20.8 dB | -15.8, -14.0 dB (fast_cold) | printed |
| noise | noise figure estimate at 2.44 GHz, code 3 | 8.71 dB | 9.03 dB | 9.60 dB (slow_hot) | printed |
| model | model gain against the transistors' S21, code 3 | 0.000 dB | 0.000 dB | 0.000 dB (every corner) | at most 0.5 dB |
| model | model gain at the far end of the supply range against the transistors there, code 3 | 0.021 dB | 0.006 dB | 0.052 dB (fast_cold) | at most 0.5 dB |
| model | model output at the transistors' code-0 1 dB input, error | 1.08 dB | 0.32 dB | 1.08 dB (slow_cold) | printed |
| model | supply current within 1% of final after en, code 3 (model bench design runs on commit 17e311b, every column) | 8.269 us | 8.385 us | 12.239 us (slow_cold) | printed |
| model | turn-on of the committed typical fit (model/params_typ.txt) against the transistors' static turn-on in the burst deck, which no fit uses: 8.385 against 8.395 us (model bench design run on commit 3a4b8d2) | | 0.12 % | typical only | at most 5 % |
| logic_bench | failed checks in Icarus and Verilator (the model with the control RTL, fitted at typ, and the sequencer bench on the kit's cell models), unknown outputs in the reset test | | 0, 0 | no corners | 0 and 0 |
| logic_flow | worst setup, hold, recovery and removal slack at slow and fast with 5% derate, router violations (routed control top with clk at 16 MHz, kit cells; `flow/run.sh` on commit b85292c) | | 10.468, 0.119, 60.495, 0.264 ns, 0 | no corners | at least 0 each, 0 |

On Magic's netlist as it is (signoff/core.toml, the same `make test` run),
the highest S12 is -93.3 dB at typical and -55.5 dB at slow_hot, against
-30 dB. signoff/core.toml then ran the whole sparam bench, which also read
22.2 dB of gain and a top step of 5.04 dB at typical (4.82 dB at slow_hot)
there; it now runs benches/core_isolation.sp, the band alone, which read
-93.4 dB at typical and -55.5 dB at slow_hot (`signoff sim signoff/core.toml
sparam --corner ... --samples 0` on the files of commit c791e5e). Both stretch rows are met at every
corner: the sideband at -51.2 dBc or lower and the isolation at -59.0 dB or
better.

The sideband is met mostly by the stage-1 feed. The split bench
(`make supply_split`, slow_cold, extracted core) read the stage-1 feed at
-63.2 dBc and the output tap at -51.9 dBc, against -51.4 and -48.9 dBc with
Rfeed1 on commit fb5facd. The gain's sensitivity to vdd now depends on the
tone frequency, since the loops follow a slow supply: from the model bench
of the same run it is 8.2 dB/V at typical and 11.2 dB/V at slow_cold for a
static supply, against 3.6 and 4.1 dB/V at 10 MHz.

`make crossings` runs the benches at four crossings of the specification's
ranges beyond the corners, and the sparam, compression and supply-tone
benches at every corner with both transformers at k = 0.5 and at k = 0.7.
Every limit of the specification holds there but the supply power at
ff, 85 C, 1.32 V, which the specification holds at typical only. On commit
a2c9775 two project rows missed at crossings: ota1's headroom (40 mV at
ss, 85 C, 1.08 V with fast passives) and the off current at ff, 85 C
(15.9 uA at 1.08 V, 24.4 uA at 1.32 V, the pass device's leakage). With the
series switch above the pass device and ota1's wider output branch,
`make crossings` (its first half, which now runs the standby bench too,
schematic blocks and the extracted core, on the burst blocks before the
keeper pre-bias finger and the feed-forward ratio of 45) read an off
current of at most 6.3 uA with en low and 5.6 uA with burst high at the
ff, 85 C crossings, and a sideband of -49.8 dBc at worst (fast passives
slow). ota1's headroom still reads 43.0 mV at ss, 85 C, 1.08 V with fast
passives, listed in `signoff/pending`. The results are in
doc/design_notes.rst, and the table by k is in the datasheet.

The datasheet (doc/datasheet.rst) opens with the error budget and holds
every figure per corner, the chip model and its records, and the curves.
The static table above is from commit a2c9775, before burst mode. With the
burst blocks joined, the same benches were run again at the four corners
while designing (`signoff sim signoff/gisvane.toml loop supply_tone
--corner ... --samples 0`, extracted core): every loop row holds (loop 1 at
71.0 degrees or more, the feed at 78.1 degrees, 58.7 degrees with stage 1
off and 58.2 degrees in the burst standby setting), and the 10 MHz
sideband reads -50.7 dBc at slow_cold, -51.2 at slow_hot, -51.6 at typ and
-51.7 dBc at fast_cold, so the stretch row still holds.

### Burst mode

These figures come from design runs on the circuit of this commit, with the
core extracted and the other blocks on their schematics. The burst rows come
from the burst deck (benches/burst.sp), which the model bench runs at each
corner beside its own decks, in
`signoff sim signoff/gisvane.toml model --corner ... --samples 0` on the
files of commit 079e40a; the model rows come from the same runs. The
standby rows come from the standby bench of the `signoff run
signoff/gisvane.toml` of commit d650b5a on this machine, on the same
circuit. The `.ci/run` of each commit prints the same figures. The burst
deck runs the static mode at code 3 from en (its turn-on and a carrier
window), then code 0, then off, warm, standby, a burst of 7.5 us at code 3
and, with the code set to 0 in standby, a burst of 5.5 us at code 0. The
control logic runs as its gate-level netlist in Icarus beside ngspice
(d_cosim), and its own supply current is not included. The model runs
through the same burst at code 3 with the control RTL inside it, and is
sampled at the deck's carrier windows.

| Bench | Figure | typ | slow_cold | slow_hot | fast_cold | Limit |
|---|---|---|---|---|---|---|
| standby | standby supply current, clk running | 0.66 mA | 0.49 mA | 0.58 mA | 0.78 mA | at most 1 mA |
| standby | off supply current, burst high, clk running | 0.89 uA | 0.47 uA | 1.00 uA | 1.18 uA | at most 15 uA |
| standby | ready after en | 12.09 us | 12.09 us | 12.09 us | 12.09 us | printed |
| standby | vb1 at ready from its standby value | 0.000 mV | 0.001 mV | 0.001 mV | 0.001 mV | at most 2 mV |
| standby | vb2 at ready from its standby value | 0.001 mV | 0.007 mV | 0.126 mV | 0.000 mV | at most 2 mV |
| burst | supply current rise, 10 % to 90 %, code 3 / code 0 | 1.04 / 1.08 us | 1.07 / 1.10 us | 1.12 / 1.16 us | 0.98 / 1.02 us | 0.5 to 3 us |
| burst | largest supply-current change in one clk, both codes | 2.15 mA | 1.42 mA | 1.90 mA | 2.80 mA | at most 3 mA |
| burst | output 10 % to 90 %, through the group steps, code 3 | 0.76 us | 0.76 us | 0.77 us | 0.75 us | printed |
| burst | first window from which the output stays within 0.5 dB of on, after tx, code 3 | 3.11 us | 3.11 us | 3.11 us | 3.11 us | printed |
| burst | supply current 90 % to 10 % after tx falls, code 3 / code 0 | 1.08 / 1.12 us | 1.15 / 1.19 us | 1.15 / 1.20 us | 1.02 / 1.07 us | printed |
| burst | output 4 us after tx against final, code 3 | +0.070 dB | -0.098 dB | -0.226 dB | +0.153 dB | within 0.5 dB |
| burst | output 4 us after tx against final, code 0 | -0.016 dB | -0.029 dB | -0.074 dB | +0.002 dB | within 0.5 dB |
| burst | on state against the static mode, code 3 | +0.018 dB | +0.010 dB | -0.007 dB | +0.013 dB | within 0.1 dB |
| burst | on state against the static mode, code 0 | +0.008 dB | +0.003 dB | -0.006 dB | +0.009 dB | within 0.1 dB |
| burst | output 4 us after tx falls, code 3 / code 0 | -91.2 / -74.1 dB | -82.3 / -64.6 dB | -81.8 / -65.3 dB | -92.9 / -75.8 dB | at most -40 dB |
| burst | vb1 4 us after tx from its on value, code 3 / code 0 | 3.66 / 0.01 mV | 0.21 / 0.06 mV | 10.37 / 0.25 mV | 1.03 / 0.00 mV | at most 2 mV |
| burst | vb2 4 us after tx from its on value, worse code | 0.53 mV | 0.43 mV | 1.35 mV | 0.13 mV | at most 2 mV |
| burst | vdd1 from its on value, 4 us after each tx edge, code 3 / code 0 | 211 / 211 mV | 192 / 193 mV | 263 / 262 mV | 228 / 166 mV | at most 50 mV |
| burst | highest vdd1 | 1.088 V | 0.980 V | 1.046 V | 1.134 V | printed (lv maximum 1.5 V) |
| burst | supply current in the burst on state, code 3 | 29.78 mA | 19.16 mA | 28.44 mA | 32.60 mA | printed |
| burst | supply current in the static mode, code 3 | 29.35 mA | 19.00 mA | 28.02 mA | 32.18 mA | printed |
| burst | static code-0 window 3.5 us against 5 us after the change | -0.001 dB | -0.003 dB | -0.006 dB | -0.000 dB | printed |
| burst | static turn-on, supply current within 1 % after en | 8.40 us | 12.27 us | 10.21 us | 7.52 us | printed |
| burst | lowest vdd1 in the static turn-on after its set point | 0.863 V | 0.778 V | 0.777 V | 0.950 V | printed |
| model | ready after en, model (transistors 12.123 us) | 12.120 us | 12.120 us | 12.120 us | 12.120 us | printed |
| model | output 10 % to 90 %, code 3, model | 0.750 us | 0.750 us | 0.750 us | 0.750 us | printed |
| model | settled window after tx, model against transistors, code 3 | 0 us | 0 us | 0 us | 0 us | at most 0.5 us |
| model | largest difference from the transistors in the windows after the first group step | 0.26 dB | 0.19 dB | 0.43 dB | 0.29 dB | printed |

Two project rows are missed and listed in `signoff/pending`: vdd1 through
the ramp and the group steps (its attempts recorded in signoff/attempts and
named by the row) and vb1
4 us after tx at typical and slow_hot. Why, and what was tried, is in
doc/design_notes.rst.

## Commands

```
make chain          # the whole circuit at typical, printing gain and supply power
make test           # what CI runs: layout and extraction, measurement tests, logic bench,
                    # netlist check, the cosim build, signoff run of gisvane.toml and core.toml
make cosim          # the gate-level control netlist compiled for ngspice's d_cosim (burst benches)
make layout         # build/gds/core.gds and circuits/core_wiring.spice
make extract        # Magic's netlist of the core and the joined one, in build/extracted
make layout_picture # doc/core_layout.png
make supply_split   # supply tone by path at slow_cold (benches/design.toml, outside CI)
make crossings      # every bench at the four crossings, and the four corners at k = 0.5 and 0.7
make max_input      # compression bench at ss, 1.32 V, -20 C, slow passives (absolute maximum input)
                    # (benches/design.toml, outside CI)
make model_params   # the model bench at typical, its fit copied to model/params_typ.txt
make burst_plot     # one burst at typical from the model bench's burst deck, doc/burst_typ.png
make records        # AM-AM and AM-PM at every code and sidebands against tone frequency from the model,
                    # with the transistors' sidebands at 1, 10 and 50 MHz
make touchstone     # S-parameters of every code and corner in build/touchstone
make plots          # the datasheet's curves, from the runs of records and touchstone
```

## Tools

- `signoff`, the project's sign-off command, installed on the machine. Only
  its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that every
  failing item stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`.
- KLayout with the kit's PCells (`klayout -zz -r layout/core.py`), and the
  Magic and netgen that signoff runs for extraction, DRC and LVS.
- Yosys with read_slang, which writes `circuits/gain_ctrl.spice`,
  `circuits/control.spice` and `circuits/control_static.spice` from the RTL
  in `rtl/` by `scripts/gain_ctrl.tcl`.
- ngspice's d_cosim with Icarus (ivlng), which runs the gate-level control
  netlist on the kit's Verilog cell models beside the analog circuit in the
  burst benches.
- Icarus Verilog and Verilator for the chip model, its probe and the logic
  bench.
- OpenROAD-flow-scripts in `$FLOW_HOME` with the ihp-sg13g2 platform, and
  OpenSTA, for the control logic's flow (`flow/run.sh`).
- Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, pinned in
  `requirements.txt` and installed into `build/venv` by the Makefile.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one block a file (core, xfmr, bias_ref, ota1, ota2, keeper, feed1, ramp, burst_bias), the top, gisvane.spice (gisvane with the control logic, gisvane_static with its static view), core_wiring.spice, generated by layout/core.py, and the control netlists (gain_ctrl, control, control_static), generated by scripts/gain_ctrl.tcl |
| layout | the core's layout script, the finger-joining script for its extraction, and the picture script |
| benches | the ngspice decks named in the tables, the model bench's own decks, and the burst benches' shared circuit (burst_circuit.inc) with the d_cosim wrapper of the control netlist (control_cosim.v) |
| measure | post scripts that turn bench output into figures |
| rtl, scripts | the gain decoder, the burst sequencer and the control top, their synthesis to kit cells, the logic bench and the long records of the model |
| model | the real-number SystemVerilog model on the chip's pins with the control RTL inside, its probe, sideband and burst testbenches, the harness that they and the logic benches share, and its typical fit (model/params_typ.txt, written by `make model_params`) |
| flow | the control top (decoder, clock gate and sequencer) through the stock OpenROAD flow with clk at 16 MHz, its constraints and its timing script |
| tests | pytest cases for the post scripts, the fit and the model, the logic benches in tests/cases, and the planted faults in tests/faults |
| signoff | the configurations (gisvane.toml, core.toml), the copies of the locked limits and the pending list; benches/design.toml adds the design runs outside CI |
| doc | datasheet, design review and design notes, the curves and the scripts that make them and the datasheet's result tables |
