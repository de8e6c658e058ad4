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
