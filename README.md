# Lenif

Lenif is a charge-balancing relaxation oscillator in SKY130 whose pulse rate is linear in the current that enters its virtual ground: 2 kHz at 1 nA to 2 MHz at 1 uA, one packet of 0.5 pC for each pulse. It lets the perturb-and-observe tracker of an RF-powered sensor chip see its rectifier's power across three decades.

The input current flows into `iin`, the virtual ground of a folded-cascode OTA integrator held at `vref`. When the integrator output `vint` falls below the threshold `vth`, a comparator with hysteresis raises `fire`, and the phase generator runs one packet cycle. The precharge phase `ph1` opens, and after a non-overlap gap the dump phase `ph2` connects the packet capacitor Cp, precharged to `vpre`, to the virtual ground for a fixed time. Integration never stops, so comparator delay and offset only move the integrator's operating point and drop out of the rate.

```
              vref                         vth
               |                            |
  iin --+------|-\         vint        +----|-\        fire      +-----------+  ph1, ph2   +-----------+
        |      |  >-------+-----------+-----|  >----------------->|   phase   |------------>|  packet   |
        |  +---|-/        |                 |-/                   | generator |             | Cp, T-switch
        |  |   lenif_ota  |                 lenif_comp            +-----------+             +-----------+
        |  +-- Cint 8 pF -+-- 1 pF                                     |  pulse                   |
        |                                                              v                          |
        +-------------------------------------------------------------------------------------- iin
                    lenif_bias: beta multiplier, vbn, vbp, vth
```

## Blocks

| Cell | View | Contents |
|---|---|---|
| lenif_bias | xschem | Weak-inversion beta multiplier (K = 8, 360 kOhm of res_high_po, two 0.2 uA branches), start-up, threshold `vth` from two diodes at 64 nA |
| lenif_ota | xschem | NMOS-input recycling folded cascode (split pair, K = 3 cross mirrors), sourcing side boosted in a dip by switched mirror copies |
| lenif_cint | xschem | Cint of 8 pF from `iin` to `vint` and 1 pF from `vint` to `vss`, cap_mim_m3_1 |
| lenif_packet | xschem | Cp of 1 pF, precharge switch, dump T-switch with its middle clamped to `vref`, dummy switches |
| lenif_comp_pair | xschem | Comparator NMOS input pair in ABBA order with end dummies |
| lenif_comp_stage | xschem | Tail, cross-coupled load for 5.5 mV of hysteresis, second stage, output inverter |
| lenif_phase | xschem | Run latch, non-overlap phases, dump timer on res_high_po and MIM, precharge hold-off, drivers, `pulse` buffer |
| lenif_integrator | SPICE | lenif_ota and lenif_cint |
| lenif_comp | SPICE | lenif_comp_pair and lenif_comp_stage |
| lenif_top | SPICE | The whole oscillator |

Leaf cells are in xschem/, the SPICE levels above them in spice/, and benches in benches/. Devices are nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only.

## Ports

| Port of lenif_top | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | ground | |
| vref | input | Virtual ground reference, 0.65 V |
| vpre | input | Precharge reference, `vref` - 0.5 V |
| iin | input | Virtual ground, where the input current enters |
| pulse | output | High during each dump, 0 to `vdd` CMOS |

## Results

Every figure below comes from the schematic. Row figures are from `signoff run signoff/lenif.toml` in a clean clone, and the other figures from `signoff sim signoff/lenif.toml BENCH --corner CORNER` of the same commit. The typical corner tt is 1.8 V and 27 C, ss_cold is the slow process at 1.62 V and 0 C with high resistors and capacitors, and ff_hot is the fast process at 1.98 V and 70 C with low resistors and capacitors.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| function_typical | rate ratio 9.5 to 10.5 | 9.810 | tt | schematic, function bench | met |
| function | rate ratio 9.5 to 10.5 | 9.810, 9.876, 9.736 | tt, ss_cold, ff_hot | schematic, function bench | met |
| supply_current | at most 12 uA | 11.53 uA | tt | schematic, function bench | met |
| linearity, linearity_mismatch, virtual_ground | 2 %, 2 %, 5 mV | no bench yet | | | open |
| supply_step | at most 0.3 % | no bench yet | | | open |
| decision | at least 4 correct bits | no bench yet | | | open |
| ota_phase_margin | at least 55 degrees | no bench yet | | | open |
| bias_startup | at most 20 us | no bench yet | | | open |
| model_agreement | at most 1 % | no model yet | | | open |
| logic rows | | no bench or flow yet | | | open |

signoff/pending lists every open row with its reason.

| Function bench figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rate at 100 nA, kHz | 201.54 | 174.00 | 229.23 |
| Rate at 1 uA, kHz | 1977.0 | 1718.4 | 2231.6 |
| Shortest over longest interval at 1 uA | 0.997 | 0.999 | 0.995 |
| Comparator trips and packets at 1 uA | 42, 42 | 36, 36 | 48, 48 |
| Period-averaged `v(iin) - vref` at 100 nA, mV | +0.30 | -0.04 | +0.43 |
| Period-averaged `v(iin) - vref` at 1 uA, mV | +1.24 | +0.18 | +3.17 |
| Supply current at 1 uA, uA | 11.53 | 8.82 | 16.40 |

The rates follow the packet charge, which moves with the MIM corner (0.505 pC at tt, 0.570 pC at ss_cold and 0.444 pC at ff_hot in the phase block bench). The gain is reported and not bound.

| Block bench figure at tt | Figure |
|---|---|
| Bias supply current, unit nfet copy, `vth` (bias_block) | 0.435 uA, 58.9 nA, 0.914 V |
| OTA quiescent current, Gm, gain (ota_block) | 7.30 uA, 92.2 uS, 83.4 dB |
| OTA dip at 1 uA, charge returned over Gm times the dip's area (ota_block) | -188 mV, 1.05 |
| Comparator hysteresis, release and fire delays at 5 mV of overdrive, current (comp_block) | 5.50 mV, 164.7 ns, 163.6 ns, 0.96 uA |
| Phase generator gap, dump, hold-off, busy time, packet charge, current at 2 MHz (phase_block) | 18.7 ns, 194.5 ns, 107.4 ns, 339.8 ns, 0.505 pC, 1.13 uA |

The OTA's phase margin in ota_block (57.9 degrees with Cp off, 68.5 with it on) is an estimate from the held-output Gm and output admittance, not a loop-gain measurement. In side runs on the schematic, the comparator's hysteresis spread from 0.14 mV to 11.3 mV over twelve mismatch samples (seeds 1 to 12) of its block bench at tt, and a dump 4% longer moved the 1 uA rate of the function bench by -0.94% at tt, so the integrator does not settle within the dump. Both are open and described in doc/design_notes.rst.

## CPU time

| Run | Simulated | Packets | CPU on one thread |
|---|---|---|---|
| function bench, tt | 125 us | 64 | 78.4 s of analysis, about 1.2 s a packet |

The figure is ngspice's "Total analysis time" from `rusage everything`, with reltol 1e-5 and a 20 ns maximum step. A whole `.ci/run` in a clean clone, with its `signoff run`, took 91 s on eight cores, against the 30 minutes that CI aims at.

## Commands

| Command | What it does |
|---|---|
| `make build` | Netlists every xschem leaf into build/xschem |
| `make sim` | Builds, then runs the function bench at tt and prints both rates and their ratio |
| `make test` | Python tests, `signoff run` on each configuration in signoff/, then prints signoff/pending |

`.ci/run` installs the Python packages that the tests import and runs `make test`.

## Sign-off

The project needs the `signoff` command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met yet.
