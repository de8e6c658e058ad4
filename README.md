# Gisvane

Gisvane is a 2.44 GHz differential driver amplifier for IHP SG13G2 at 1.2 V.
It takes a 100 Ohm differential signal and drives a power amplifier whose
input is 100 Ohm in parallel with 200 fF. Two neutralized common-source pairs
give the gain: eight thin-oxide unit pairs in stage 1, switched in groups of
1, 1, 2 and 4 units by a 2-bit gain code, and a thick-oxide pair in stage 2
whose drains swing above the supply. Lumped centre-tapped transformers couple
the stages and the output. A beta-multiplier reference and two replica
gate-bias loops set both stages' currents.

```
              vdd                      vdd
               |                        |
 in_p  --Rt--+ Xt1 (12 nH : 1.3 nH)    Xt2 (4.5 nH : 5 nH) -- out_p
 in_n  --Rt--+ |                        |                  -- out_n
             | |                        |
       stage 1: 8 lv units      stage 2: hv pair
       Cc, cross-coupled Cn1    cross-coupled Cn2
       groups 1,1,2,4           gates fed from vb2 through Rd
             |                          |
            vb1                        vb2
             |                          |
   ota1 (folded cascode)      ota2 (five-transistor)
       ^ rep1 (1/80 replica)      ^ rep2 (1/128 replica)
       |                          |
   bias_ref (beta multiplier, start-up, power-down)   vref = 0.79 vdd

   gain1, gain0, en --> gain_ctrl (kit standard cells) --> group switches, bias_en
```

## Results

All figures come from the schematic netlists. The typical column is from
`signoff sim signoff/gisvane.toml BENCH --corner typ --samples 0` with the
bench named in the first column, and the worst column from the `signoff run`
that `make test` makes over the four corners (typ, slow_hot, slow_cold,
fast_cold). The core is not drawn yet, so the rows that the specification
holds on the extracted core are judged on its schematic.

| Bench | Figure | Typical | Worst (corner) | Limit |
|---|---|---|---|---|
| chain | gain at 2.44 GHz, whole circuit, code 3 | 18.9 dB | 18.1 dB (slow_cold) | at least 12 dB |
| chain | supply power, code 3 | 36.3 mW | typical only | at most 44 mW |
| sparam | S21 at 2.44 GHz, code 3 | 18.97 dB | 18.22 dB (slow_cold) | at least 12 dB |
| sparam | highest S12, 2.4 to 2.5 GHz, every code | -63.7 dB | -58.2 dB (slow_hot) | -30 dB or better |
| sparam | highest S12 over 30 mismatch samples | | -63.4 dB (typ) | -30 dB or better |
| sparam | lowest Rollett K, 0.1 to 10 GHz | 158 | 74 (slow_cold) | above 1 |
| sparam | highest delta, 0.1 to 10 GHz | 0.47 | 0.50 (slow_hot) | below 1 |
| sparam | gain steps, code 3 to 2, 2 to 1, 1 to 0 | 5.20, 5.48, 5.78 dB | typical only | 5 to 7 dB |
| sparam | stage-2 common-mode damping ratio | 1 (no resonance) | 1 | at least 0.2 |
| compression | output 1 dB compression point | 8.1 dBm | 6.6 dBm (slow_hot) | at least 2 dBm |
| supply_tone | larger sideband, 10 mV at 10 MHz on vdd, 0 dBm out | -44.0 dBc | -41.5 dBc (slow_cold) | -40 dBc or lower |
| supply_tone | gain sensitivity to vdd | 10.8 dB/V | | printed |
| loop | phase margin, loop 1 | 72.7 deg | 69.2 deg (fast_cold) | at least 45 deg |
| loop | phase margin, loop 2 | 60.8 deg | 57.5 deg (fast_cold) | at least 45 deg |
| loop | OTA headroom (Vds - Vdsat), ota1 | 83 mV | 62 mV (slow_hot) | at least 50 mV |
| loop | OTA headroom (Vds - Vdsat), ota2 | 179 mV | 57 mV (slow_cold) | at least 50 mV |
| startup | reference error 2 us after the supply ramp, en early and en late | 0.0014 % | 0.0014 % (typ) | at most 1 % |

The stretch sideband row (-50 dBc) is missed at every corner, and the stretch
isolation row (-40 dB) is met at every corner.

What is not met or not built yet is listed in `signoff/pending`, which CI
prints.

## Commands

```
make chain   # the whole circuit at typical, printing gain and supply power
make test    # what CI runs: measurement tests, logic bench, netlist check, signoff run
```

## Tools

- `signoff`, the project's sign-off command, installed on the machine. Only
  its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means that every
  failing item stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models under `$PDK_ROOT`.
- Yosys with read_slang, which writes `circuits/gain_ctrl.spice` from
  `rtl/gain_ctrl.sv` by `scripts/gain_ctrl.tcl`, and Icarus Verilog for the
  decoder testbench.
- Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest, pinned in
  `requirements.txt` and installed into `build/venv` by the Makefile.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one block a file (core, xfmr, bias_ref, ota1, ota2, gain_ctrl) and the top, gisvane.spice |
| benches | the ngspice decks named in the table |
| measure | post scripts that turn bench output into figures |
| rtl, scripts | the gain decoder and its synthesis to kit cells |
| tests | pytest cases for the post scripts, and the decoder's own benches in tests/cases |
| signoff | the configuration, the copy of the locked limits and the pending list |
| doc | design review and design notes |
