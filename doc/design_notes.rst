Design notes
============

Each entry is a failure met while building the first transistor cut, with
its cause and the fix. Every figure is from the schematic at typical unless a
corner is named. Where an entry names a bench, the figure comes from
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
higher, but |S12| was only -48 dB and K fell as Cn1 grew. The neutralization was past its null and
the extra gain was positive feedback. Sweeping Cn1 put the |S12| null at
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
