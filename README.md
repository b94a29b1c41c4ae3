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
| lenif_ota | xschem | NMOS-input recycling folded cascode (split pair, K = 3 cross mirrors), class A |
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

Every figure below comes from the schematic, simulated by `signoff run signoff/lenif.toml` in a clean clone (the function bench), or by `signoff sim` of the named bench. The typical corner is tt, 1.8 V and 27 C, the slow corner ss_cold is ss, 1.62 V, 0 C with high resistors and capacitors, and the fast corner ff_hot is ff, 1.98 V, 70 C with low resistors and capacitors.

| Row | Limit | Figure | Corner | Source | Status |
|---|---|---|---|---|---|
| function_typical | rate ratio 9.5 to 10.5 | 9.79 | tt | schematic, function bench | met |
| function | rate ratio 9.5 to 10.5 | 9.79 at tt; no value at ss_cold | tt, ss_cold, ff_hot | schematic, function bench | open |
| supply_current | at most 12 uA | 10.64 uA | tt | schematic, function bench | met |
| linearity, linearity_mismatch, virtual_ground | 2 %, 2 %, 5 mV | not built | | | open |
| supply_step | at most 0.3 % | not built | | | open |
| decision | at least 4 correct bits | not built | | | open |
| ota_phase_margin | at least 55 degrees | not built | | | open |
| bias_startup | at most 20 us | not built | | | open |
| model_agreement | at most 1 % | not built | | | open |
| logic rows | | not built | | | open |

At ss_cold the 1 uA plateau does not lock, because the phase generator's busy time on the real bias holds the rate at about 1.68 MHz. signoff/pending lists every open row with its reason.

The function bench also prints, at tt: 192.0 kHz at 100 nA and 1879.8 kHz at 1 uA, a period-averaged virtual ground error of -1.04 mV at 100 nA and -7.75 mV at 1 uA, and 40 comparator trips for 40 packets at 1 uA.

## CPU time

| Bench | Simulated | Packets | Wall time on one thread |
|---|---|---|---|
| function, tt | 125 us | about 60 | 55 s |

A whole `signoff run` in a clean clone took 57 s on eight cores.

## Commands

| Command | What it does |
|---|---|
| `make build` | Netlists every xschem leaf into build/xschem |
| `make sim` | Builds, then runs the function bench at tt and prints both rates and their ratio |
| `make test` | Python tests, `signoff run` on each configuration in signoff/, then prints signoff/pending |

`.ci/run` installs the Python packages that the tests import and runs `make test`.

## Sign-off

The project needs the `signoff` command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met yet.
