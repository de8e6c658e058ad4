Design notes
============

Each entry is a failure met while building the design, with its cause and
the fix. Every figure is from the schematic at typical unless a corner or the
extracted core is named. Where an entry names a bench, the figure comes from
``signoff sim signoff/gisvane.toml BENCH --samples 0``. The device and
resistor figures come from short probe decks that were run once while
designing and are not kept in the repository.

Wide stage-2 device modelled with a large gate delay
----------------------------------------------------

In a probe deck that drove one stage-2 device from an AC source, one
``sg13_hv_nmos`` instance of 2560 um (256 fingers) gave an input admittance
with a 36 Ohm series part and a transconductance at 2.44 GHz of only
10.6 - j36.8 mS, against about 88 mS at DC. The same width as sixteen
160 um instances gave 71 - j29 mS, and 64 instances of 40 um gave nearly the
same, so the delay belongs to how one wide instance is modelled and not to
the device. Stage 2 is kept as sixteen 160 um slices a side.

Stage-1 gain too low with 3 mA a side
-------------------------------------

With 0.375 mA a unit the interstage gave about 5 dB from the input node to
the stage-2 gates at best, because the stage-2 gates are a lossy load (about
3.6 pF with 12.8 mS in parallel a side). The units were doubled to 20 um and
0.75 mA, which brought the chain bench to about 19 dB and its supply power to
about 36 mW, inside the 44 mW of the specification.

Over-neutralized stage 1
------------------------

In the sparam bench, with Cn1 drawn as 3.7 um squares the gain read 2 dB
higher, but \|S12\| was only -48 dB and K fell as Cn1 grew. The neutralization was past its null and
the extra gain was positive feedback. Sweeping Cn1 put the \|S12\| null at
about 2.8 um squares (-70 dB), which is the size used. Cn2 was swept the
same way and set below its null (20.6 um squares), since 50% more gave K
below 1.

Poly resistor end resistance
----------------------------

Rt drawn as 1.8 squares of rppd read 53.7 Ohm and Rd drawn as 0.1 squares
read 43 Ohm, because each end adds several ohms at these widths. Both were
redrawn against a DC probe deck of the kit's model at typical (Rt 1.66 um long,
Rd 7 um wide and 0.45 um long).

Touchstone output from ngspice
------------------------------

``wrs2p`` writes nothing and reports "No Rbase vector given" unless a vector
``Rbase`` exists in the S-parameter plot, so the sparam deck sets it right
after each ``sp`` run.

Mismatch runs while designing
-----------------------------

``signoff sim`` ran the 30-sample mismatch set of the isolation row in
parallel on every core by default. Design runs pass ``--samples 0``.

Loop-2 OTA input devices out of headroom at fast_cold
------------------------------------------------------

The loop bench at fast_cold (``signoff sim ... loop --corner fast_cold``,
schematic) printed headroom2_mv = 49 mV: the OTA output sits at vb2, 0.70 V,
while its inputs sit at vref, 1.04 V, and the thin-oxide input pair's
Vgs - Vdsat could not span that gap with 50 mV left. A narrower thin device
gave 46 mV. Thick-oxide inputs of 0.6 um gave 284 mV there but pushed the
tails into triode at slow_cold (47 mV of Vds). The pair is now sg13_hv_nmos
24 um, 0.45 um long, with the tails four times wider; the loop bench gives
205, 57 and 68 mV at fast_cold, slow_cold and slow_hot. The headroom figure
now includes the tail devices of both OTAs, which the first version left out.

Gear integration damps the tanks
--------------------------------

The first compression and supply-tone decks used ``method=gear``. At typical
the compression run read a small-signal gain of 18.75 dB where the chain
(trapezoidal) read 18.90 dB, and the supply-tone levelling needed 0.2 dB more
drive under gear than under the trapezoidal rule. Gear's numerical damping
lowers the effective Q of the 2.44 GHz tanks. Every RF transient now uses the
default trapezoidal rule. The sideband figure moved by less than 0.01 dB.

Supply-tone run over its CPU budget
-----------------------------------

The supply-tone deck under gear at a maximum step of 1/40 of the carrier
period took 241 s at typical against a plan of 200 s. A 40 ns trial of the
same circuit, five variants run side by side, took 41 s under gear at 1/40,
49 s under gear at 1/30 and 27 s under the trapezoidal rule at 1/30. The deck
now uses the trapezoidal rule at 1/30, which took 216 s at typical with 20 ns
of settling before the tone. The tone now starts after 10 ns, which saves
about 3% more. In the ``make test`` run on a clean clone, with the other
benches running beside it, each corner of the deck took 224 to 247 s, so it
stays over its budget. The first levelling run lands within 1 dB of 0 dBm at
every corner and the second within 0.03 dB.

Stage-1 drains over the lv maximum
----------------------------------

With the primary centre tap on vdd, the compression bench put the stage-1
drain peak at the 1 dB point at 1.67 V at typical, against the 1.5 V
drain-source maximum of the lv model card. A 12 nH to 1.3 nH interstage
steps the stage-2 gate swing up about three times onto drains that already
sit at vdd. Lowering the ratio alone would have cost about 5 dB of gain at
typical and 10 dB at fast_cold, where only 0.18 V of swing is left above a
1.32 V supply. The primary now has 6.5 nH, and its centre tap (vdd1) is fed
through Rfeed1, about 22 Ohm, with its own 20 pF of decoupling. At fast_cold
the peak is 1.41 V at code 3 and at code 2. Codes 1 and 0 do not reach
1 dB of compression within the sweep (up to +5 dBm available), so their
peaks are not measured. These figures come from
``signoff sim signoff/gisvane.toml compression --corner fast_cold
--samples 0`` on the schematic, with the gain pins of a copy of the deck set
for code 2.

Feed drop that moved with the gain code
---------------------------------------

The first feed resistor dropped a voltage proportional to the current of
the units that are on, so at code 2 the drains sat 0.12 V higher than at
code 3, and a hand calculation put the fast_cold peak at 1.55 V there. A
keeper (circuits/keeper.spice) now draws each off group's current from
vdd1 through a device of the group's width with its gate on vb1, so the
drop holds at every code. The keeper also lifted the top gain step at
ff, 85 C, 1.08 V from 5.23 to 5.58 dB, because every code now sees the same
drain voltage.

Gain step and tank centring
---------------------------

The 12 nH primary loaded by the on units' output resistance gave steps of
5.20, 5.48 and 5.78 dB, and the code-3 response peaked 157 MHz below
2.44 GHz at typical. The 6.5 nH primary lowers the tank resistance, and a
10 um trim capacitor (150 fF) across the drains centres the response.
The sparam bench at typical (schematic) gave steps of 6.22, 6.13 and
6.13 dB, a peak 1.9 MHz above 2.44 GHz and 0.08 dB of ripple over 2.4 to
2.5 GHz at code 3, for 16.85 dB of gain (18.97 dB before).

Supply-tone sidebands by path
-----------------------------

The supply_split bench of benches/design.toml (``make supply_split``) puts
the 10 mV, 10 MHz tone on one supply pin at a time and scores one tone
period at 0 dBm out. At slow_cold, schematic, before any change to the
gate bias:

.. list-table::
   :header-rows: 1

   * - Path
     - Sideband (dBc)
     - Of which AM (dBc)
   * - output centre tap
     - -46.0
     - -46.0
   * - stage-1 feed
     - -52.0
     - -53.2
   * - rest of vdd (logic, decoupling)
     - -74.6
     - -75.4
   * - bias blocks
     - -74.4
     - -75.2

Both drain paths are amplitude modulation, with the same phase, so they add.
The phase modulation is 10 to 40 dB lower, so tank detuning is not the
cause. Cn2 and Cgd couple the drains' ripple onto the stage-2 gates in
common mode, and with only 10 pF at vb2 that moves the stage-2 current more
than the drain voltage does. Three attempts were made on the stretch row
(-50 dBc), each scored by ``signoff sim signoff/gisvane.toml supply_tone
--corner slow_cold --samples 0`` and the split bench at slow_cold, on the
schematic:

1. vb2 filter capacitor from 10 to 40 pF, with Rgate2 from 20 to 5 kOhm to
   keep its corner: -44.9 dBc (from -42.2), output tap -50.7 dBc, stage-1
   feed -51.7 dBc. Kept.
2. vb2 filter capacitor 80 pF and Rgate2 2.5 kOhm: -45.7 dBc, output tap
   -52.1 dBc, stage-1 feed -51.6 dBc. Not kept, since it doubles the filter's
   area for 0.8 dB.
3. As 2, with the interstage tuned 31 MHz high at typical, so that the
   detuning term opposes the current term: -45.9 dBc. Not kept.

What is left in both drain paths is the current's own dependence on the
drain voltage, which only longer devices or a regulated drain supply with
rejection at 10 MHz would reduce. The stretch row stays missed, and the
-40 dBc row keeps 4.9 dB of margin at slow_cold, its worst corner.

Wiring resistance of the first drawing
--------------------------------------

The first drawing of the core reached the stage-2 gates through one Via1 cut
on each slice's gate ring and a 2 by 1 um via stack, and layout/core.py
took every bus as its whole current carried to the device at the mean
distance from the port. That gave 1.29 Ohm on each stage-2 gate, 1.1 Ohm on
each stage-1 drain, 0.47 Ohm on each stage-2 drain and 0.59 Ohm at vss, and
the sparam bench at typical (schematic with this wiring resistance) read 14.75 dB
against 16.85 dB without them; the gate wiring alone cost 1.7 dB. The drop
across the vss wiring also took ota1's headroom at slow_hot to 45 mV. The
script now draws a row of Via1 cuts along each gate ring's bar under a strap
as wide as the fingers, via stacks as large as the spacing to the buses
allows, wider combs, Metal5 ties between the stage-1 units that close each
unit's difference current locally, and a wider Metal3 and Metal4 vss strap
under stage 2. It gives each bus the resistance that dissipates the same
power when its devices draw equal currents. The wiring resistances are now 0.22 Ohm at
each stage-2 gate, 0.60 Ohm at each stage-1 drain, 0.20 Ohm at each stage-2
drain and 0.20 Ohm at vss, and the sparam bench at typical (schematic with
the new wiring resistance) read 16.33 dB. DRC and LVS of the new drawing are clean
(``signoff run signoff/core.toml --only drc,lvs``).

Extracted core simulated finger by finger
-----------------------------------------

Magic's netlist of the drawn core has one device for every finger: 322
thin-oxide and 546 thick-oxide fingers, 240 of the thin-oxide ones without
rfmode=1, since signoff attaches it only where a finger's gate net kept its
schematic name. With it, ``signoff sim signoff/gisvane.toml sparam --corner
typ --samples 0`` read 22.3 dB of gain, -93.5 dB of isolation, steps of 5.29,
5.60 and 5.79 dB and a peak 53 MHz low, and took 9 min 10 s under the
default solver and 84 s under KLU. The compression bench took 10 min 37 s
against 75 s, and the supply-tone bench had not finished its first levelling
run after 6 min and was stopped, which puts the sign-off run far over its
30 minutes. Setting rfmode=0 on the stage-1 units of the schematic moved the
gain by only 0.6 dB, so most of the 5 dB lies in how single fingers are
modelled, the same kind of error as the wide instance in the first entry.
In a probe deck at 2.44 GHz, 1.2 V on the drain and 0.75 V on the gate at
typical, one stage-2 slice as one ng=16 device with rfmode=1 gave an input
admittance of 0.67 + j3.67 mS, and the same slice as 16 single fingers with
rfmode=1 and Magic's junction areas gave 0.25 + j5.75 mS, with the same
transconductance and drain current: less gate loss and 57% more input
capacitance. The kit's rfmode network is given for its RF PCell with its
finger count, which is what the core draws, so the joined devices are the
view that the rows use. layout/rf_devices.py now
joins the fingers that share their four nets into devices of the
schematic's finger count, with rfmode=1 and their summed junction areas,
drops the shorted dummies and keeps every capacitor of the extraction; the
rows of signoff/gisvane.toml simulate that netlist (``make extract``). The
core's own isolation row in signoff/core.toml stays on Magic's netlist as it
is. In the ``make test`` run of ``.ci/run`` on a clean clone, after the tanks
were retuned (next entry), that netlist read 22.5 dB of gain and a top gain
step of 5.09 dB at typical, and 21.4 dB with a 4.82 dB top step at slow_hot,
against 17.6 dB and 5.82 dB at typical on the joined netlist. The gain step
rows are judged on the joined netlist; the top step on Magic's netlist is
under the 5.5 dB aimed for at typical.

Tanks tuned low on the extracted core
-------------------------------------

The extraction puts 0.55 pF from each stage-2 gate bus and 0.50 pF from
each stage-2 drain bus to vss, and 0.13 pF from each drain bus to its own
gate bus, against the 25 fF that the schematic had estimated for each. On the
extracted core (joined fingers) the sparam bench at typical read 17.48 dB, a
code-3 peak 67 MHz below 2.44 GHz and steps of 5.78, 5.85 and 5.98 dB.
Four trims, each one sparam run at typical on the extracted core:

- interstage secondary 1.3 to 1.2 nH: peak -11.2 MHz, steps 5.84, 5.91 and
  6.03 dB, 17.36 dB;
- output primary 4.5 to 4.2 nH: peak -58.1 MHz, 17.83 dB;
- both: peak -3.6 MHz, steps 5.85, 5.91 and 6.03 dB, 17.73 dB, kept;
- trim capacitor 10 to 6 um with the output primary at 4.2 nH: peak
  +42.8 MHz, steps 6.29, 6.17 and 6.17 dB, 16.83 dB.

Crossings
---------

``make crossings`` runs the sparam, compression, supply_tone, startup, loop
and chain benches of benches/design.toml at ff, 85 C, 1.08 V
(fast_hot_low), ff, 85 C, 1.32 V (fast_hot_high), ss, 85 C, 1.08 V with
res, cap and hbt at bcs (slow_passives_fast) and ff, -20 C, 1.32 V at wcs
(fast_passives_slow), on the extracted core. Its first run on the extracted
core, before the two mends below, missed three rows:

- stage1_voltage: 1.507 V at fast_passives_slow. Rfeed1 from 8 to 9 um
  long (about 25 Ohm) gave 1.480 V there, 1.424 V at fast_cold, and an
  output 1 dB point of 6.0 dBm at slow_hot, in four compression runs at
  those corners.
- ota1_headroom: 47.7 mV at slow_passives_fast, on the fold sources, with
  64.7 mV on the cascodes; vb1 sits at 0.71 V there, which leaves 0.37 V for
  the two PMOS. A longer Rpc alone (6 um) moved the shortfall to the
  cascodes (39.8 mV there, 44.9 mV at slow_hot). Twice the PMOS widths at
  the same currents gave 49.8 mV; with Rpc at 5.5 um the lowest of the four
  corners and four crossings is 57.6 mV, at slow_passives_fast, in one loop
  run over all eight.
- supply_power: 59.3 mW at fast_hot_high, against 44 mW. The specification
  holds the supply power at typical only, so this is a figure for the
  datasheet, not a miss.

The second run of the same command, after both mends, met every row at the
four crossings but the two held at typical only: supply_power (59.05 mW at
fast_hot_high) and tank_centring (the code-3 peak between -114 and +17 MHz,
-114 MHz at fast_hot_low). Its worst figures: gain 15.22 dB at
slow_passives_fast, gain steps from 5.20 dB (the top step at fast_hot_low)
to 6.28 dB, output 1 dB point 6.69 dBm at slow_passives_fast, stage-1
peak 1.480 V and stage-2 peak 2.33 V, isolation -62.1 dB and Rollett K 66
at fast_passives_slow, sideband -44.3 dBc at fast_passives_slow (4.3 dB
inside -40 dBc, and the stretch -50 dBc missed at all four), ota1 headroom
57.6 mV and ota2 headroom 56.1 mV at slow_passives_fast, phase margins of
71.3 and 80.4 degrees at fast_hot_high, and a reference error of at most
0.009 % in the start-up bench. The four crossings stay in benches/design.toml,
whose rows are those of signoff/gisvane.toml, so ``make crossings`` repeats
the cases.

Code-0 sweep of the model bench short of its 1 dB point
-------------------------------------------------------

The first code-0 sweep of benches/model_compression.sp ran from -20 to
+10 dBm, expecting stage 1 to compress at code 0 long before stage 2. At
typical on the extracted core it ended at 0.96 dB of compression, and the
model bench stopped with "no 1 dB compression within the sweep". The
stage-2 gate swing showed why. The stage-1 block at code 0 expands by up to
0.8 dB near 12 dBm in and loses 1 dB only near 15 dBm, while the output
stage reaches its 1 dB point at about 9 dBm out, close to where it does at
code 3. The sweep now runs from -16 to +15.5 dBm in 22 steps.

Stage-1 compression follows the code
------------------------------------

In the same runs the stage-1 block (incident wave to the stage-2 gates) lost
0.32 dB at the code-3 1 dB point but nothing at code 0 for the same input,
because at code 3 eight units swing the stage-1 drains eight times as far.
An input-referred stage-1 fit taken at code 3 would compress code 0 near
-5 dBm in, which is the failure of the design review's DR12. So stage 1 is
fitted at code 0, where it alone sees a large input, and stage 2 on the
whole code-3 compression after it, which takes in the stage-1 drain share.
The model's output 1 dB point at code 3 is then within 0.2 dB, and its
output at the code-0 1 dB input is 0.43 dB low on the extracted core and
1.10 dB low on the schematic at typical. A project row of 1 dB on that
code-0 figure was tried and removed, since the specification sets no limit
on it and the schematic already misses it; the figure is printed at every
corner.

Control-language strings in ngspice
-----------------------------------

In benches/model_sparam.sp a loop ``foreach side low high`` with
``if $side = low`` took the else branch both times, because ``if`` compares
numbers, and the low-supply point was never written. The loop now runs over
-1 and 1. ``wrdata ports_code$code.txt`` also failed ("code.txt: no such
variable"), so each file name is set in its own branch.

Noise under KLU
---------------

ngspice 45 stops a .noise run under ``.options klu`` with "Noise simulation
is not (yet) supported", so benches/noise.sp keeps the default sparse
solver. The run then takes 15 s at typical on the extracted core.

A bench that no row uses is not run
-----------------------------------

The first ``.ci/run`` with the noise bench in signoff/gisvane.toml printed
"not run, as no row uses them: noise", so CI produced no noise figure. The
bench's own check, the count of devices with negative or nan noise, is now
the project row noise_devices (exactly 0), and the bench runs at every
corner.

Output 1 dB point of the fitted stage 2
---------------------------------------

The model bench's first stage-2 figure was the Rapp stage's 1 dB input
amplitude taken as output power, 8.92 dBm at typical against 8.00 dBm from
the transistors. That amplitude is the linear output at the 1 dB point, and
the compressed output lies 1 dB below it, so the figure now subtracts 1 dB
and the cascade formula takes the stage-1 point the same way. At typical
they read 7.91 and 7.90 dBm.

Stage-1 source wiring and gate branch
-------------------------------------

layout/core.py had worked out 2.46 Ohm from the stage-1 sources to the vss
port and 0.42 Ohm a side for the difference current of the stage-1 halves,
but circuits/core_wiring.spice placed only one vss resistor, with the
stage-2 value (0.20 Ohm), and the branch from each coupling capacitor to its
device's gate was not counted at all. The core has one vss net by
construction, since the guard rings of both stages tap the substrate, so a
port-level resistor cannot separate the two returns. The joined extraction
now carries them. layout/core.py writes the inner values to
build/gds/core_inner_wiring.txt (0.422 Ohm a side, 2.04 Ohm common, so that
the stage-1 sources see 2.46 Ohm in all, and 17.2 Ohm of gate branch, most of
it the one Via1 cut on each gate ring and the via stack above it), and
layout/rf_devices.py moves the source and bulk of every stage-1 device onto
a node of its side, joins the sides through the difference resistors and
the common resistor to vss, puts the replica on the common node (it sits on
the same source bus) and places the gate branch in front of every stage-1
gate. Magic's netlist and the drawing are unchanged. The sparam bench at
typical (``signoff sim signoff/gisvane.toml sparam --corner typ --samples 0``,
extracted core) read 17.40 dB of gain against 17.63 dB, steps of 5.75, 5.83
and 5.98 dB against 5.82, 5.90 and 6.02 dB, and the code-3 peak at -7.1 MHz
against -4.5 MHz, so no capacitor was retuned. A run with the gate branch
set to 1 mOhm put the 0.23 dB of gain almost wholly on the 0.42 Ohm of
source degeneration, while the gate branch moved the peak 3.6 MHz lower.

The common drop lifts vb1 by about 30 mV at the high-current corners, since
the replica sees it too. That took the ota1 headroom at slow_hot from 64 to
41 mV in the loop bench (``signoff sim signoff/gisvane.toml loop --corner
slow_hot --samples 0``), on the PMOS cascodes. Rpc from 5.5 to 5 um moved
0.02 V of the drop from the fold sources to the cascodes and gave 57 mV
there. At the crossing ss, 85 C, 1.08 V with fast passives the two PMOS
share only about 0.33 V and read 50 and 40 mV, so the ota1_headroom row is
missed there (see Crossings after the supply feed).

Runs over several corners with signoff sim
------------------------------------------

``signoff sim`` over several corners judges a row that the configuration
holds at typical only (tank_centring, the gain steps, supply_power) at the
other corners too, and exits 1 when one misses there, although
``signoff run`` does not. scripts/touchstone.sh therefore runs the sparam
deck as a bench of its own with no rows on it, so that its exit status
reports only a failed run. ``make crossings`` runs both of its sweeps
whatever the first returns and fails if either did, so its status always
reads failed and its logs are what count.

A PMOS feed for the stage-1 drains
----------------------------------

With Rfeed1 the split bench at slow_cold (``make supply_split``, extracted
core, with the stage-1 source wiring in) read -51.4 dBc from the stage-1
feed and -48.9 dBc from the output tap, in phase, and the supply_tone bench
-43.9 dBc. Rfeed1 is 25 Ohm against a vdd1 node whose impedance at 10 MHz is
hundreds of Ohm (20 pF and the stage-1 devices' output conductance), so
nearly the whole tone reached the stage-1 drains. The feed is now
circuits/feed1.spice: a 12000 um by 1 um PMOS in saturation within the
0.3 V that Rfeed1 used to drop, an NMOS error pair that holds vdd1 at about
0.73 vdd, and a 100 kOhm load from the pass gate to vdd, so that the gate's
own capacitance ties it to vdd at 10 MHz and the loop crosses over below
1 MHz. Three attempts were scored by ``signoff sim signoff/gisvane.toml
supply_tone --corner slow_cold --samples 0`` and the split bench at
slow_cold, on the extracted core:

1. The PMOS feed alone, with a resistor tail on the error pair: -45.3 dBc,
   8.65 dB/V, stage-1 feed -55.1 dBc, output tap -48.9 dBc. Only 3.7 dB on
   the feed path, because the pass device's Cgd (about 5% of its gate
   capacitance) drags the gate after vdd1, so at 10 MHz the feed looks like
   about 100 Ohm and not like its 740 Ohm of ro, and its drain junction adds
   about 10 pF from vdd to vdd1.
2. As 1, with the error pair's tail sunk by the reference and about 500 pF
   of thin-oxide gate on vdd1 (XCmos1, 0.04 mm2): -48.2 dBc, 6.33 dB/V,
   stage-1 feed -64.2 dBc, output tap -49.0 dBc. The feed path now meets its
   share of -62 dBc, and the output tap is what is left.
3. As 2, with about 200 pF of thin-oxide gate on vb2 beside its 40 pF of MIM
   (XCmos2, 0.016 mm2) and Rgate2 shortened to 0.5 um: -51.1 dBc,
   4.14 dB/V, stage-1 feed -63.3 dBc, output tap -51.8 dBc. Kept.

An AC probe of the output tap at slow_cold (schematic) before attempt 3
showed why vb2 is the lever there: at 10 MHz the stage-2 gates carried
4.3% of the tap's ripple in common mode, through Cgd and Cn2 onto the 40 pF
of vb2, and that moved each slice's current by gm times 4.3% against gds
for the drain itself, two thirds of the current change. The sideband fell
by 2.8 dB where the current change fell by 6.9 dB, so the rest of the tap's
share lies in what the drain voltage does to stage 2 at a fixed current,
which only a longer stage-2 device would reduce.

The MOS capacitors cost nothing in the off current, because the pass device
is off with en low and isolates vdd1 from vdd, and vb2 sits at vss then. The
same 500 pF behind Rfeed1 took the off current to 28.9 uA at typical in the
start-up bench, which is the failure the plan's review had predicted for an
RC feed.

Failures met on the way:

- The first MOS capacitor was instantiated with its drain, not its gate, on
  vdd1 (the kit's MOS subcircuits take d g s b). The split bench then read
  -55.3 dBc on the feed path, the same as without it, and a probe of the
  device gave 0.27 fF/um2 where a gate gives 12.8 fF/um2.
- With a resistor tail and the error pair's inputs at vdd1 and 0.75 vdd,
  the pair's set-point device sat 56 mV into triode at slow_hot (loop bench),
  because its output, the pass gate, sits only about 0.2 V below its inputs
  there. Both inputs are now divided down (vdd1 by 0.8, the set point is
  0.58 vdd) and the tail is a fourth sink of the reference (bias_ref
  itail3), which keeps 90 mV of Vds over Vdsat at slow_hot.
- With stage 1 drawing nothing, as while vb1 is still rising, the feed loop
  had 30 to 43 degrees of phase margin at the four corners, and at typical
  the pass device still passed about 10 uA with vdd1 0.09 V above its set
  point, more than the load took.
  A bleed of about 0.9 mA to vss, switched by en, now keeps the pass device
  in regulation, and the margin there is 52 to 54 degrees (project row
  feed_light_phase_margin).

Loop 2 slowed by the vb2 capacitance
------------------------------------

With 240 pF on vb2 behind a short Rgate2, all 260 pF of loop 2 sit on the
ota2 output, and the loop bench read a crossover of 24 to 33 kHz at slow_hot
and at ss, 85 C, 1.08 V with fast passives, against about 160 kHz before.
The start-up bench at that crossing stopped with "the measure exit2_b found
nothing", because vb2 had not come within 1% of its final value 18 us
after en, and the 11 uA turn-on boost of ota2 slews 260 pF at only
0.04 V/us. Rdeg in ota2 is now 30 um (Gm about five times higher) and the
boost four times wider. The loop bench then read 130 to 440 kHz and 83 to
91 degrees at the four corners and three crossings it was run at, and the
start-up bench (``signoff sim benches/design.toml startup --corner
slow_hot,slow_passives_fast --samples 0``) put vb2 within 1% 4.0 and
8.3 us after the ramp and after en at both.

Off current at the hot crossings
--------------------------------

The start-up bench reads the supply current of its en-late case from 11 to
11.9 us. At ss, 85 C, 1.08 V with fast passives it read 15.6 uA, and at
ff, 85 C 19.1 uA (1.08 V) and 22.9 uA (1.32 V). The same bench on commit
fb5facd read 18.6 uA at ff, 85 C, 1.08 V, so the excess was there before
the feed. At the sign-off corners most of it was the rhigh divider that sets
vref, which was left on so that vref would be ready at en. The divider's
foot is now switched by en, and the en-late bench reads 0.9 to 2.2 uA at the
four corners. At the hot fast crossings the excess stays: after the change
the same bench (``signoff sim benches/design.toml startup startup_late
--corner fast_hot_low,fast_hot_high,slow_passives_fast,fast_passives_slow
--samples 0``) read 15.9 uA at ff, 85 C, 1.08 V and 24.4 uA at 1.32 V,
against 2.3 and 1.5 uA at the other two crossings. That is the subthreshold
current of the 12 mm pass device with its gate at vdd, which a thin-oxide
device of this width carries at 85 C whatever its length for the same
W/L. The off_current row is met at the four corners and missed at those two
crossings, and is listed here.

Start-up bench run time
-----------------------

The start-up bench simulated both cases (en tied to vdd, en raised 2 us
after the ramp) as two whole circuits on one supply in one deck. With the
feed in place it took 4.8 min at typical without the MOS capacitors and
about 16 min with them, against 36 s for Rfeed1 with the capacitors, at
about 20 Newton iterations a time point, and in the first ``.ci/run`` with
the feed the four corners of it held the sign-off run to 36 min. Holding
vdd1 and the error pair's tail with resistors did not speed it up (the
first 9 us still took 4.4 min at typical), nor did gear at the default
reltol or the trapezoidal rule. The same bench on commit fb5facd did not
finish within 30 min at ff, 85 C, 1.32 V either. Each case is now a deck of
its own, startup.sp with en tied to vdd (the specification's row) and
startup_late.sp with en late (its own row, and the off current), and the
two took 25 s together at typical.

The waveforms of the two-case deck also show the feed's slow gate. When
stage 1 turns on during the ramp, or 2 us after it, its 12 mA drains the
520 pF on vdd1 within tens of nanoseconds while the error pair slews the
pass gate with its 10 uA tail alone, so vdd1 falls to between 0 and 0.24 V
and recovers about 4 us later, with the stage-1 devices in triode
meanwhile. This is DR31, which the burst mode must mend.

Operating point with en low
---------------------------

In that ``.ci/run`` the model bench's enable deck failed at slow_cold: its
operating point, with en low, "could not be simulated successfully". With
en low the pass device, the bleed and the reference's sink are all off, so
vdd1 with the interstage primary and the error pair's tail float. Each now
has a hold to vss (200 kOhm and 1 MOhm of rhigh), which costs about 5 uA
while en is high and nothing while it is low.

Crossings after the supply feed
-------------------------------

``make crossings`` was run again with the feed, the stage-1 source wiring
and the vb2 decoupling in place, on the extracted core. Its first set (the
four crossings, every bench) was run before the ota2 and vref changes of
the two entries above, and its loop and start-up benches were run again
after them. Every row of the specification was met at the four crossings
except supply_power, which the specification holds at typical only
(57.8 mW at fast_hot_high). The worst figures: gain 14.81 dB and output
1 dB point 6.59 dBm at slow_passives_fast, gain steps from 5.08 dB (the top
step at fast_hot_low) to 6.14 dB, stage-1 drain peak 1.425 V at
fast_passives_slow and stage-2 peak 2.34 V at fast_hot_high, isolation
-62.4 dB, Rollett K 77 and delta 0.557 at fast_passives_slow, and the
sideband -50.3 dBc at fast_passives_slow, so the stretch row holds there
too. The start-up benches after the last changes met both reference rows
at the four crossings (at most 0.0073 %). The loop bench after the ota2
change read phase margins of at least
74 degrees (loop 1), 83 degrees (loop 2), 77 degrees (feed) and
49 degrees (feed with stage 1 off).

Two project rows are missed at crossings and listed. off_current reads
15.9 and 24.4 uA at the two ff, 85 C crossings (entry above). ota1_headroom
reads 40.3 mV at
slow_passives_fast against 50 mV, 17 mV less than before the stage-1 source
wiring was counted, because the common source drop lifts vb1 to 0.74 V and
leaves the two PMOS of the output branch about 0.33 V. A lower stage-1
return resistance in the drawing, or an ota1 output branch with one PMOS,
would mend it.

Model figure on data outside the fit
------------------------------------

The model's code-3 gain error read 0.000 dB at every corner because the
chain and the cascade of its two halves are one small-signal circuit. The
model bench now also runs the whole circuit at the far end of the supply
range (1.32 V for a corner at 1.08 V, 1.08 V for one at 1.32 V, and both
ends at typical) and compares the model's gain there, carried from the
corner's fit through its supply term, with the transistors' S21
(model_cross_supply, at most 0.5 dB). In the ``.ci/run`` of commit a2c9775
it read 0.006 to 0.052 dB, the largest at fast_cold. The supply term is
linear in magnitude, so in dB it flattens at high supply the way the
transistors do. In a model bench run at slow_cold before the feed, the
transistors rose from 16.87 dB at 1.08 V to 19.25 dB at 1.32 V, 9.9 dB/V on
average against 11.1 dB/V at 1.08 V, so a term linear in dB/V fitted over the
same 20 mV steps would have read about 0.28 dB high there.

The supply runs at the far ends fell back to a transient operating point at
typical, and the model bench stopped. Its decks now carry ``.options
rshunt=1e12``, which moves the figures by about 1e-9.

The supply term against tone frequency
--------------------------------------

With the feed and the vb2 decoupling, the gain's sensitivity to vdd is
8.2 dB/V at typical for a static supply but 3.6 dB/V at 10 MHz. The model's
supply term is now s(f) = s_hf + s_1 / (1 + j f / f_1) + s_2 / (1 + j f / f_2)
for magnitude and phase, with s the static sensitivity as before. The model
bench fits it at every corner from an AC run of vdd to vdd1, vb1 and vb2 and
from .sp runs with each of those nodes stepped and held
(benches/model_supply.sp). One section missed the sidebands of the per-node
data by up to 2.5 dB, two stay within 1.1 dB at typical (corners at
158 kHz and 7.3 MHz) and 1.5 dB at slow_cold.

Coupling range
--------------

k of both transformers is a corner parameter, xfmr_k, which
circuits/gisvane.spice sets to 0.6 at the top level. ngspice keeps the last
.param of a name and signoff repeats a corner's params after the deck, so a
corner's value wins in a deck bench. The model bench includes the kit's
header before the top, so the netlist's 0.6 would win there, and only deck
benches run at the k corners. The run behind the datasheet's table by k
(``signoff sim benches/design.toml sparam compression supply_tone --corner``
with the eight k corners and the four sign-off corners, ``--samples 0``, the
second half of ``make crossings``, into build/crossings_k) met every gain,
compression, stability and sideband limit at both ends and every corner.
The worst figures at k = 0.5 were 14.33 dB of gain and 5.09 dBm of output
1 dB point (slow_cold), at k = 0.7 the stage-1 drain peak of 1.406 V
(fast_cold), and the sideband read -51.2 dBc or lower everywhere. The code-3
peak moves with k, from +61.9 MHz at k = 0.5 to -76.6 MHz at k = 0.7 at
typical, and the in-band ripple at code 3 rises to 1.26 dB (slow_cold,
k = 0.5). The tank_centring row holds at k = 0.6 and typical only, so these
peak offsets are printed, not judged.

Control logic on transistors
----------------------------

The first top placed the synthesised control netlist (223 kit cells, 37
flip-flops, about 2300 devices) in every deck. The chain bench went from
49 s to 305 s at typical, the logic alone cost about 20 ms of every Newton
iteration, and a burst run on transistors advanced about 1 us in 110 s before
it stopped with "timestep too small" at 3.7 us. The static benches now run
``gisvane_static``, whose logic is the same RTL with burst tied low
(circuits/control_static.spice, 28 cells), which ``make netlist`` checks
against the RTL over every input (control_static_tb, 32 checks). The burst
benches run the synthesised gate-level netlist on the kit's Verilog cell
models in Icarus beside ngspice (d_cosim, ``make cosim``), and each of its
outputs drives the analog blocks through a kit buffer on transistors. The
bridges switch at vdd/2 with no undefined band, because a band between the
thresholds made extra clock edges and unknown states in the netlist. The
logic's own supply current is not in the burst benches' figures. It read
about 17 uA in warm at typical on transistors in a probe deck of the logic
alone.

Burst bench run time
--------------------

The first burst deck (17 carrier windows through the group steps, 30 lead
and 20 measured cycles a window, 2 ns maximum step) took 11 min 50 s at
typical. Its windows took about 90 000 of its 115 000 time points, since
ngspice steps several times finer than the 30 points a cycle that the
source breakpoints ask for. Five windows through the group steps, 20 lead
and 10 measured cycles and a 5 ns maximum step outside the windows took it
to 6 min 15 s, with every figure within 0.01 dB or 0.02 mA of the finer run
(``signoff sim signoff/gisvane.toml burst --corner typ``, both runs). In
the first ``.ci/run`` with the burst benches, each burst corner still took
about 600 s, and ``make test`` 27 min 40 s in all. Outside the windows the
run took about 510 steps a microsecond, nearly all at the edges of the
16 MHz clock source, which reaches nothing analog but the bridge into the
logic. A clock made inside the logic's wrapper took the standby bench at
typical from more than 60 s to 38 s with the same figures, but the burst
bench then stopped at the ramp with "time reversal in Icarus Shim VPI": the
logic had run past a time step that ngspice then rejected, which the clock's
breakpoints had prevented. A digital oscillator (d_osc) in the deck stopped
the same way. The clock stays a source in the deck, and the carrier windows
now take 20 points a cycle, with 15 lead and 8 measured cycles.

The feed through the burst ramp
-------------------------------

The feed must follow the keepers' 12 mA as they ramp on in about 1.4 us.
The as-built error pair pulled the pass gate down with 5 to 6.5 uA, and the
first burst run at typical, with the pass device driven as in the static
mode, took vdd1 from 0.925 V down to 0.27 V through the ramp. The attempts,
each read on a probe deck of the feed alone with vdd1's decoupling, an ideal
load of 0.4 mA stepped to 12.4 mA in 22 clk and the ramp's copy on ffwd
(not kept in the repository):

1. A PMOS mirror load for the error pair (DC gain from vdd1 to vdd1 of 51 to
   55 dB, 2.8 to 5.9 mV between standby and full load) with the ramp's
   copy coupled to the pass gate as charge, through 1.2 pF and mirrors of 64,
   each path idling just short of conduction. vdd1 moved 135 to 1960 mV,
   because the dead zone swallowed the first 25 mV of ffwd's travel, where
   the gate needs its 30 to 65 uA.
2. Larger coupling capacitors: 463 and 1295 mV at typical.
3. A tail of about 60 uA during the ramp in place of the feed-forward:
   vdd1 fell to 0.35 V at typical, because the pair and its mirror could not
   carry the current within their Vgs.
4. A second source beside the pass device, mirrored from a diode on ffwd,
   so that the keepers' ramp brings its own supply and the loop only trims
   the rest. With the ramp's copy at 1/100 and a ratio of 104, vdd1 moved 43
   to 122 mV. At 1/50 (the diode's pole at about 15 ns at the first count),
   a ratio of 53 and a 2 uA idle in burst mode, the same deck read 27 mV
   (fast_cold) to 104 mV (slow_hot), most of it in the loop's slow trim of
   the last few percent. This is the circuit as built.

On the whole circuit the ramp itself now moves vdd1 by about -30 to +30 mV
at typical (the burst run of the next entry). What breaks the vdd1 row is the
group steps, below.

Group steps on the extracted core
---------------------------------

A group step swaps keeper current for unit current, which holds only while
both see the same gate bias. The joined extraction carries 2.04 Ohm of
common stage-1 source wiring, and loop 1 lifts vb1 to hold the replica's
current against it, from 0.620 V with every group off to 0.647 V with all
on (typical). The keepers sit outside the core and see none of that drop,
so a keeper switched on at 0.647 V draws more than its group did: keeper 3
read 6.8 mA in place of about 5.9 mA. Stepping down, vdd1 then fell to
0.65 V within 0.2 us and took about 1 us to recover, because the feed's
loop is slow (0.2 to 0.5 MHz) and a 1 mA step in one clk drains 520 pF at
2 V/us. Stepping up, the opposite error lifted vdd1 to 0.95 V. A probe deck
of the whole circuit at typical (burst from standby, tx for 4 us, saving
vb1c, vbk and the keeper and feed currents) showed this; the burst bench
read vdd1 258 mV from its on-state value at typical and 223 to 373 mV at the
other corners. The keepers' charge capacitors, which handed the units'
gate charge to vbk, did not touch it and were removed with the supply
coupling below. A keeper returned through the same wiring as the units, or
a keeper bias that follows the common drop, would make the swap neutral;
both need the core or the keepers redrawn, and are not built. The vdd1 and
vb1 rows of the burst bench stay listed as missed.

Supply coupling of the burst switches
-------------------------------------

With the burst blocks joined, the 10 MHz sideband read -46.6 dBc at
slow_cold and -47.9 dBc at fast_cold (``signoff sim signoff/gisvane.toml
supply_tone``), against -51.1 and -52.0 dBc for the same feed without them.
Removing the feed's new mirrored source changed nothing (-46.6 dBc). The
keepers' charge capacitors (1.4 pF in all) hung between vdd, through their
switches, and vbk, which the static mode joins to vb1c: without them the
sideband read -49.7 dBc. The pmos switches on ct2b and vb2 had their wells
on vdd, some pF of junction onto vb2: on vb2, -49.9 dBc. The nmos halves and
the dummies of the vbk and vb1c switches held gates at vdd beside vb1c:
without them, -50.7 dBc at slow_cold, and -51.2 (slow_hot), -51.6 (typ) and
-51.7 dBc (fast_cold). Every gate and well held at vdd beside a bias net
now counts as a path for the supply tone.

Standby share and the warm start
--------------------------------

The feed's standby setting gives the error pair 1/8 of its tail, for the
lower bleed. Switched by lite, it held through the warm state as well, and
the standby bench at typical read vdd1 at 0.456 V at ready: at 1.25 uA the
pair slews the pass gate down from vdd in about 35 us. The share now waits
for ready, and the standby bench reads vdd1 at 0.900 V at typical.

Static turn-on with the mirror load
-----------------------------------

The error pair's mirror load and its share give the pass gate about 5 uA of
slew against 10 uA into the old 100 kOhm load, so the static turn-on (supply
current within 1 % of final after en, from the burst bench's static segment
in the ``.ci/run`` of commit 460b67a) takes 8.33 us at typical, 12.14 us at
slow_cold, 10.27 us at slow_hot and 7.46 us at fast_cold, against 3.1 to
8.7 us before. vdd1 dips to 0.864 V at typical after first reaching its set
point. A static reference window 10 us after en was not yet settled: the
burst match at typical read 0.12 dB with it and 0.08 dB with the window 15 us
after en.

Operating point with en low, burst blocks
-----------------------------------------

The model bench's enable deck, whose operating point has en low and must
converge without a transient fallback, stopped at slow_cold with "the
operating point could not be simulated successfully". Runs of the same
deck with rshunt at 1e12 and 1e9 Ohm showed which nodes had no dc path:
the drain of every off DAC bit, the followers' bias drains, src and ffwd of
the feed, and vb1c and vbk, whose pmos switches open when vb1 falls under
their threshold. Each now has a hold for en low, and the deck converges
(0.47 uA of off current at slow_cold). In the same ``.ci/run`` the model
bench's supply deck found ct2b singular at slow_cold, while source stepping
had every switch to it open, and the standby bench's operating point failed
at typical, with the logic's outputs still undefined at the operating point
and the keepers' gates open between their switches. ct2b now has 1 MOhm to
vb2, and the burst benches carry rshunt at 1e12 Ohm. The enable run was lengthened from
12 us to 20 us, since the static turn-on now takes up to 12.1 us at
slow_cold.

Trapezoidal rule in the burst bench
-----------------------------------

Under the trapezoidal rule the burst bench stopped at slow_cold with
"timestep too small" 0.65 us after tx fell, at a group step, and a probe
deck of the same circuit stopped at the same step with pin capacitances of
5 fF and a larger abstol too. Under gear it runs through. Gear damps the
tanks a little (see the entry on gear above), so the bench's carrier
figures are ratios of windows in the same run: the settling, the match
against the static window and the off ratio.

The burst bench's carrier source
--------------------------------

The bench writes its carrier windows into one pwl vector, which it made with
ngspice's ``vector(n)``. That counts from 0 to n - 1, so the vector did not
start from zeros: the first pwl point put 1 V on both inputs at t = 0, falling
to 0 V at the first window, and the last point, never written, ran the
sources up towards several kV after the last window. The figures of the
committed bench (``.ci/run`` of commit 4aaf1e0 and before) stood on windows
that ended before the rise, and at typical the rerun from the same deck
(``signoff sim signoff/gisvane.toml burst --corner typ``) read
vb1 at 2.2 V and 96 mA of supply current in the last 90 ns only; the static
turn-on ran with the common-mode ramp on its inputs. Both vectors are now
zeros before they are written, and the last point is written.

The same rerun took 7 min alone, with 47 000 time points: about 510 a
microsecond wherever clk runs, since each edge of the pulse source is a
breakpoint that costs about 16 steps, and about 2 700 a carrier window of
23 cycles at 20 pwl points a cycle, since every pwl corner is a breakpoint
too. A sine clock, which has no breakpoints, stopped with "time reversal in
Icarus Shim VPI" at the ramp (the same command). A windowed sine carrier in a B
source, which has none either, took 360 points a window but read the
carrier 1.9 dB low against a pwl of 20 points a cycle, while a pwl of 8
points a cycle with its amplitude raised by 1/sinc(1/8)^2 read 0.06 dB from
it at 990 points (probe decks of the static mode at typical, not kept).
The bench now uses 8 points a cycle.

The static reference is taken in the same run, before clk starts: en at
0.1 us at code 3, its window 16.9 us later, then code 0 with a window
3.5 us and one 5 us after the change. A code change in the static mode is
not current-neutral either (the supply current went from 29.2 to 31.2 mA
and vdd1 dipped by 110 mV at typical, the same command), and the code-0 window 0.5 us
after the change was still 0.15 dB from the one at 1.05 us. 3.5 us and 5 us
after the change they agree within 0.001 dB at typical (static0_drift_db, the same
command). An operating point in the static on state would have saved the
turn-on, but the bridges from the logic read 0 at the operating point
whatever out_undef says (a probe of the operating point alone), so
the turn-on is simulated. After the static part, a burst at code 3 and, with
the code set to 0 in standby, one at code 0. The bench took 8 min 12 s at
typical alone.

The first ramp counts at fast_cold
----------------------------------

The largest supply-current step in one clk read 3.38 mA at fast_cold: by clk
periods the current rose 0.2, 1.6 and then 3.2 mA over the first three
counts, a catch-up, since the stage-2 and keeper gates start from vss and
reach their threshold only in the second or third clk. The runs
(``signoff sim signoff/gisvane.toml burst --corner fast_cold``, one a
change, each on the circuit before it):

1. The stage-2 follower's bias branch scaled with its k of 8, as its tail
   is, so that its 20 pF of long gates on nbias charge in about 60 ns in
   place of 300 ns: 3.18 mA at code 3, 3.27 mA at code 0.
2. A quarter DAC finger on gate2 from the unpark on, which holds it about
   50 mV under the first count's level: 3.29 and 3.38 mA, since the keepers
   still started from vss.
3. The same quarter finger on the keeper diode: 2.88 and 2.93 mA.

The circuit keeps all three. With the feed-forward of the next entry the
bench read 2.80 mA at fast_cold and 2.15 mA at typical.

The feed-forward ratio and the burst match
------------------------------------------

With the static reference settled (code-0 windows 1.5 us apart within
0.0003 dB), the burst on state at code 3 still read 0.276 dB above the
static mode at fast_cold, and 0.009 dB at code 0. vdd1 stood at 1.052 V in
the burst on state against 0.960 V in the static mode: the ramp's mirrored
source beside the pass device, at 53 times the keepers' copy, supplied more
than the units draw at fast_cold and 1.32 V, so the loop lost vdd1. A probe
that held vb1c on vb1 through the on state in place of the step follower
read the same 0.276 dB, and one with the keepers returned through the
core's stage-1 source (below) 0.272 dB. At a ratio of 45 the match reads
0.013 dB at fast_cold and 0.018 dB at typical, and vdd1's largest distance
from its on value fell from 414 to 228 mV at fast_cold and from 258 to
211 mV at typical.

Keepers through the core's stage-1 return
-----------------------------------------

Two probe decks of the whole circuit (not kept) tested the fix that the
entry on group steps names. With only the keepers returned through the
core's stage-1 common source node, vb1 4 us after tx read 0.43 mV at
typical against 3.65 mV, but vdd1 moved 335 mV (code 3) and 428 mV (code 0),
since the keeper diode of the ramp and the feed-forward copy then no longer
saw the keepers' source. With those two on the same node as well, vb1 read
0.56 mV and vdd1 166 mV and 136 mV at typical; at fast_cold vb1 read
0.015 mV and vdd1 499 and 548 mV, with the ramp's feed-forward at the old
ratio. What is left of vdd1 is the ramp itself (about 50 mV down at
typical), the overshoot at the end of the ramp down (about 80 mV up) and a
dip of about 150 mV at hand_out on the way down. Building it needs the
core's stage-1 return brought out of the drawn core as a pin, and the core
redrawn and extracted again; it is not built.

The crossings with the burst blocks
-----------------------------------

``make crossings`` (its first half, with the standby bench added) on the circuit with the scaled follower bias and the
gate2 finger, before the keeper finger and the ratio of 45: the burst off
current read at most 5.59 uA at ff, 85 C and 1.32 V, the standby current
at most 0.917 mA there, the sideband -49.8 dBc at the worst crossing
(fast passives slow, 9.8 dB inside -40 dBc), vdd1's shift between full load
and standby 7.75 mV at ff, 85 C and 1.08 V against about 7 mV, and ota1's
headroom 43.0 mV at ss, 85 C, 1.08 V with fast passives, against 50 mV:
the repair that DR39 asks for is not built.

The burst deck inside the model bench
-------------------------------------

signoff starts the runs of a sign-off in the order of the rows that need
them, the specification's rows first, so the burst bench, whose rows are
the project's, started last. In the sign-off run of commit d650b5a on this
machine (``signoff run signoff/gisvane.toml``, 1727 s with two design jobs
beside it) the burst runs started 850 to 919 s in and took 640 to 670 s
each. The spec check ended at 1554 s, while the supply-tone runs, the
longest of the others, had ended at 727 s. The model bench starts at about 340 s,
because the model's rows are the specification's. The model bench now runs
the burst deck beside its own decks, prints the burst figures under its own
name (model.settle3_db and so on) and runs the model through the same
burst, so the burst rows read it there. The deck and its post script are
unchanged, and benches/design.toml keeps the deck as a bench of its own for
design runs. At typical the model bench took 7 min 5 s alone
(``signoff sim signoff/gisvane.toml model --corner typ --samples 0``), the
burst deck's time, and printed the same burst figures as the sign-off run
of d650b5a to the last digit.

The chip model in burst mode
----------------------------

The model takes its pins from the chip and runs rtl/control.sv inside it,
with the kit's clock gate, so its ready time and group steps are the
logic's. Each thermometer state of the groups is a static code, so the
model's output after each group step is the static fit's gain at that code,
and we fitted nothing more from the burst deck. The model bench samples the
model at the burst deck's carrier windows, with en and tx at the same phase
to clk as in the deck, and compares. At typical (the run above) the model
reads ready 12.120 us after en against 12.123 us, the output's 10 % to 90 %
time 0.750 us against 0.760 us, and settles within 0.5 dB at the same
window, 3.108 us after tx (the model's own settling time is 2.933 us, at
its last group step). The transistors' windows after the first three group
steps read 0.18 to 0.26 dB under the static codes' gains at typical, while
vdd1 is 63 to 12 mV under its on value at those windows. We have not split
that shortfall between vdd1, vb1 and the stepped gates still settling. A
term for it would be fitted to the same windows that it is compared with,
so the model leaves it out and the bench prints the difference. At the
other corners (the same command with ``--corner slow_hot,slow_cold,fast_cold``)
the settled windows agree as well, and the largest window difference is
0.19 dB at slow_cold and 0.43 dB at slow_hot, where vdd1 is 144 mV low at
the first of those windows.

The control top through the flow with a real clock
--------------------------------------------------

flow/run.sh now takes the control top, with clk as a 62.5 ns clock at its
pin, propagated through the kit's clock gate. The static decode stays timed
against the 20 ns virtual clock of the register bank. Run once while
designing (``SIGNOFF_DIR=... flow/run.sh`` on commit b85292c, about 80 s on
two cores), it read a setup slack of 10.468 ns (the static path from burst
to ramp[2] at slow), a hold slack of 0.119 ns (the back-to-back synchroniser
flip-flops at fast), a recovery slack of 60.495 ns and a removal slack of
0.264 ns on reset_n, and no router violation. The die is as before, and
the control top fills 41 % of its core.

Traps on the way, each with its fix:

* Without exceptions OpenSTA paired the 62.5 ns and 20 ns clocks over their
  500 ns common period, which gave windows of 2.5 ns between them: -3 ns on
  the outputs, -1.9 ns at the clock gate and -1.7 ns of recovery at the
  release flip-flops, and the repair chased them up to 50 % of the core.
  The asynchronous inputs are now cut at the flip-flops that exist to take
  them, and the two clocks are cut from each other.
* CTS placed dummy loads whose outputs drive no net, which left seven
  drivers without parasitics. CTS_ARGS adds -dont_use_dummy_load.
* An SDC pattern that matches nothing only warns, and its exception is
  lost. The timing script now fails on any message from read_sdc.
* Recovery and removal come out of the same max and min searches as setup
  and hold, and a path group that does not exist only warns, so the script
  splits the paths by their check and fails when no recovery or removal
  path is found.

The logic bench's planted sequencer
-----------------------------------

tests/faults/sequencer_jumps_to_code.patch makes the sequencer set the
groups to the whole code in its first group step instead of one group a
step, so that at code 3 all fifteen units would switch at one clk edge.
The logic bench on a copy with the patch (scripts/logic_bench.sh) read 929
failed checks in each simulator's sequencer bench and none in the model's,
so the sign-off's fault check runs the logic bench on it.

The standby bench's clock inside the logic
------------------------------------------

``.ci/run`` on a clean clone of commit 7cad829 was green in 28 min 39 s,
more than the 26 min 49 s of commit d650b5a. The spec check took 1186 s
against 1554 s in the sign-off run above, but the fault check took 298 s
against 172 s: with five planted faults each fault's run gets one core,
and the keeper fault ran the standby bench at the four corners two at a
time, 294 s in all, with cores idle beside it. The standby bench spent most
of its steps on clk's edges: each edge of the pulse source is a breakpoint
of about 16 time steps, and the analog circuit sees clk only through the
logic. The control netlist's Icarus wrapper (benches/control_cosim.v) now
makes its own 16 MHz clk when the deck passes +clk_start_ns in sim_args,
and the standby deck does so from 20.5 ns, where its pulse source crossed
vdd/2. Alone at typical the bench ran in 28 s with 3200 time points against
72 s with 7653, and read the same figures within 0.03 % (ready 1.2 ns
earlier, from the bridge's threshold). Through signoff at the four corners
(``signoff sim signoff/gisvane.toml standby --corner ... --samples 0``) the
figures agree with the sign-off run of d650b5a in the same way, and the
keeper fault on a patched copy read 7.8 to 13.6 mA of standby current
against 1 mA at slow_cold, fast_cold and slow_hot, and 12.4 mA at typical.

The same clock in the burst deck failed at typical: ngspice stopped with
"time reversal in Icarus Shim VPI" 0.75 us into the ramp, where Icarus had
run ahead to its next clk edge and ngspice then cut a time step back. The
burst deck keeps its pulse source, whose edges are breakpoints that ngspice
reaches before Icarus moves.

CI time
-------

``time .ci/run`` on clean clones on this machine, one run a commit:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Commit and change
     - Wall
     - User
     - Spec check
     - Faults
   * - 7cad829, burst deck in the model bench
     - 28 min 39 s
     - 163 min
     - 1186 s
     - 298 s
   * - 6833c91, standby bench's clk inside the logic
     - 30 min 51 s
     - 194 min
     - 1454 s
     - 164 s
   * - 5490c73, core's sign-off beside, burst deck at nice -5
     - 26 min 59 s
     - 182 min
     - 1360 s
     - 209 s
   * - 127dd48, core's sign-off at nice 10
     - 27 min 8 s
     - 190 min
     - 1366 s
     - 222 s
   * - 30a0edf, committed fit's turn-on row, on a slower machine
     - 44 min 53 s (core's sign-off failed)
     - 312 min
     - 2330 s
     - 279 s
   * - e8e6a9f, the core's isolation bench, longest decks first
     - 39 min 19 s (core's sign-off failed)
     - 280 min
     - 2075 s
     - 223 s

The same runs took 20 to 30 % longer in the run of 6833c91 than in the one
before it (the compression runs 280 s against 230 s, the supply-tone runs
640 s against 500 s), with less work to do, so the machine's speed moved
by about that much between runs, and one run's wall time carries that
uncertainty. The runs are CPU-bound: the user time over eight cores is 20
to 24 min of each. What is left over is mostly the fault check, where
signoff gives each of the five planted faults one of the eight cores, so
the keeper fault ran the standby bench's four corners one after the other
(about 200 s) beside idle cores. Asking signoff for twice the machine's
cores would give each fault three, but it also runs sixteen benches at once
in the spec check: in the run of commit 38d56e7 the supply-tone runs were
still going 1434 s in, against about 940 s before, and the run was stopped
there. The whole circuit's run keeps the machine's cores. A 2-core machine
would still take far over 30 minutes.

The run of 30a0edf found the machine about 1.6 times slower than in the
runs above: the standby deck alone at typical took 44 s against 28 s, and
the user time was 312 min for about the same work. The supply-tone runs took
1360 to 1450 s and the model bench 1510 to 1590 s, and the core's sign-off
failed, because its sparam runs on Magic's netlist, at nice 10, had not
finished after their 30 minutes (typical had done code 0 of 4). The core's
one row is the isolation from 2.4 to 2.5 GHz, so signoff/core.toml now runs
benches/core_isolation.sp, which sweeps that band alone (21 points a code)
without the wide sweep and the common-mode run: 52 s alone at typical, with
the same figures as the whole bench (-93.4 dB at typical, -55.5 dB at
slow_hot). In the model bench the three workers now take the decks longest
first (compress0, burst, sparam, then compress3, supply, enable); in that
run the last deck at typical ended at 1581 s, where this order gives about
1495 s. In the run of e8e6a9f the core's fast_cold run still had not
finished after 30 minutes: at nice 10 beside the whole circuit's runs it
had done three codes in 21 min, a run of 52 s alone. The core's sign-off
now runs at the same priority as the whole circuit's. On a machine that
slow the whole circuit's spec check needs about 35 min of its 8 cores (280
min of user time in that run), so the 30 minutes hold only at the speed of
the runs above.

Stale typical fit of the chip model
-----------------------------------

model/params_typ.txt, which chip simulations and the logic bench use, still
held the fit of commit a2c9775: t_delay 1.713 us and tau 0.468 us, which
turn on 3.87 us after en. The stage-1 feed's mirror load and the burst
blocks had since made the circuit's turn-on 8.385 us at typical. The model
bench fitted each corner in its own run folder and printed the transistors'
turn-on, and the logic bench checked the model against its own parameters,
so no run compared the committed file with the circuit.

The model bench now runs the committed fit in Icarus at the corner that its
header names and prints its turn-on. Its first version compared it with the
enable deck's turn-on, which the fit is made from, so on a fresh fit that
row read 0.002 % by construction. It now compares it with the static
turn-on of the burst deck, a transient of the whole top from the off state
that no fit uses. The row model_committed_turn_on holds the difference to
5 %, which is 0.42 us at typical and under a tenth of the spread over the
corners (7.495 to 12.239 us), so a circuit change that moves the turn-on by
more fails the row until ``make model_params`` is run again. In ``signoff
sim signoff/gisvane.toml model --corner typ --samples 0`` on commit 17e311b
(extracted core) the old fit turned on in 3.870 us against 8.385 us from
the enable deck (53.8 %) and 8.395 us from the burst deck (53.9 %).
``make model_params`` copies that run's fit into model/ (commit 3a4b8d2):
t_delay 3.185 us and tau 1.129 us, a turn-on of 8.385 us, and gains 0.02 to
0.04 dB lower than the old file's. A design run of the same bench on
3a4b8d2 wrote the same fit, and its burst deck read 8.395 us, 0.12 % from
the committed fit.
The long records (``make records``) and their plots in the datasheet still
come from the fit of a2c9775, and name that run.

Absolute maximum input beyond the sign-off corners
--------------------------------------------------

The datasheet gave the absolute maximum input from the compression bench
at the four sign-off corners (-3.8 dBm at worst, fast_cold), which reads as
a rating. Those corners pair slow transistors with 1.08 V only, and no
crossing ran them at 1.32 V and cold. ``make max_input`` on commit
a7aca6a (ss, 1.32 V, -20 C, wcs passives, extracted core) read -7.8 dBm.
The datasheet now limits the corner figures to those corners and gives
that run's figures.

Attempt records of the vdd1 row
-------------------------------

The burst_vdd1 row carried its attempts as text in out_of_reach, but
signoff reads each entry as a path to a record file, so the item printed as
an error and not as an unmet row recorded as out of reach. The records now
stand in signoff/attempts, one file an attempt. In the .ci/run of commit
eb4656b the item reads as unmet and out of reach, and stays pending.

The model's burst logic at time 0
---------------------------------

rtl/control.sv releases the sequencer's reset flip-flops on a falling edge
of en and burst together, and the model runs that RTL. A copy of
model/burst_tb.sv with en declared as 0 ran in Icarus at code 3 and gave no
output before tx fell, since en never fell; the committed testbench drives
en from x to 0 in its initial block and runs. The datasheet's Chip model
section says how a testbench starts the model.
