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
| lenif_ota | xschem | NMOS-input recycling folded cascode (split pair, K = 3 cross mirrors), sourcing side boosted in a dip by switched mirror copies, fold nodes clamped so the boost lets go as the dip ends |
| lenif_cint | xschem | Cint of 8 pF from `iin` to `vint` and 1 pF from `vint` to `vss`, cap_mim_m3_1 |
| lenif_packet | xschem | Cp of 1 pF, precharge switch, dump T-switch with its middle clamped to `vref`, dummy switches |
| lenif_comp_pair | xschem | Comparator NMOS input pair in ABBA order with end dummies |
| lenif_comp_stage | xschem | Tail, non-latching load, 5.5 mV of hysteresis from a 23 nA current steered by the output, second stage, output inverter |
| lenif_phase | xschem | Run latch held idle by a trip memory, non-overlap phases, dump timer on res_high_po and MIM, precharge hold-off, drivers, `pulse` buffer |
| lenif_integrator | SPICE | lenif_ota and lenif_cint |
| lenif_comp | SPICE | lenif_comp_pair and lenif_comp_stage |
| lenif_top | SPICE | The whole oscillator |
| lenif_counter | SystemVerilog | Pulse counter over two windows with a rise-or-fall bit, used by the decision bench |

Leaf cells are in xschem/, the SPICE levels above them in spice/, the counter in rtl/, and benches in benches/. Devices are nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only.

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

Every figure below comes from the schematic, with junction areas and estimated wire loads. Row figures are from one `signoff run signoff/lenif.toml` in a clean clone of this commit (`.ci/run`), and the block figures from the same run's bench logs. The typical corner tt is 1.8 V and 27 C, ss_cold is the slow process at 1.62 V and 0 C with high resistors and capacitors, and ff_hot is the fast process at 1.98 V and 70 C with low resistors and capacitors.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical | rate ratio 9.5 to 10.5 | 9.790 | | | met |
| function | rate ratio 9.5 to 10.5 | 9.790 | 9.787 | 9.806 | met |
| linearity | at most 2 % | 1.401 % | 1.388 % | 1.278 % | met |
| linearity_mismatch | at most 2 % over 20 samples at tt | 1.230 % to 1.621 % | | | met |
| virtual_ground | at most 5 mV | 0.05 mV | 3.38 mV | 2.45 mV | met |
| supply_step | at most 0.3 % | 0.164 % | 0.223 % | 0.174 % | met |
| decision | at least 4 correct bits | 4 | 4 | 4 | met |
| supply_current | at most 12 uA at tt | 11.00 uA | | | met |
| ota_phase_margin | at least 55 degrees, Cp on and off | 69.2, 57.7 | 71.2, 58.5 | 67.9, 56.7 | met |
| bias_startup | at most 20 us | 3.17 us | 5.78 us | 0 us | met |
| model_agreement | at most 1 % | no model yet | | | open |
| logic_bench, logic_route, logic_setup_slack, logic_hold_slack | | no bench or flow yet | | | open |
| linearity_stretch (stretch) | at most 0.5 % | 1.401 % | 1.388 % | 1.278 % | missed |
| range_300p (stretch), at 70 C | at most 2 % | 0.175 % | 0.193 % | 0.148 % | met |
| gain (reported) | | 1.957 kHz/nA | 1.727 kHz/nA | 2.234 kHz/nA | |

The linearity error is the compression at 1 uA that the OTA's tracking error leaves, and it is negative at every corner. The stretch row of 0.5 % would need an OTA Gm of about 330 uS, which the supply row does not allow. The planted fault no_startup, which removes the bias start-up branch, reads 1000 us and fails bias_startup at every corner. At ff_hot the bias without its start-up branch starts from leakage on the 1 ms ramp, so the fault is caught there by the 10 us ramp.

The project's own rows hold block budgets and bench checks at every corner.

| Own row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| interval_spread, shortest over longest interval, worst plateau | at least 90 % | 99.45 % | 98.25 % | 98.15 % |
| unpaired_trips, all plateaus | 0 | 0 | 0 | 0 |
| dump_settling, packet change for a dump 20 % longer at 1 uA | at most 0.1 % | 0.005 % | 0.065 % | 0.069 % |
| supply_known_vpre, 1.5 mV step of `vpre` alone | 0.27 % to 0.33 % | 0.303 % | 0.304 % | 0.304 % |
| supply_known_vref, 1.5 mV step of `vref` alone | -0.33 % to -0.27 % | -0.320 % | -0.320 % | -0.323 % |
| ota_gm | at least 78 uS | 92.2 uS | 80.7 uS | 108.9 uS |
| ota_gain | at least 60 dB | 83.4 dB | 82.7 dB | 89.2 dB |
| ota_large_signal, charge returned in a dip over Gm times its area | 0.7 to 1.9 | 0.95 | 0.79 | 1.21 |
| comparator_hysteresis | 5 mV to 6 mV | 5.57 mV | 5.53 mV | 5.64 mV |
| comparator_hysteresis_mismatch, 20 samples at tt | 2.5 mV to 9 mV | 5.39 mV to 5.88 mV | | |
| phase_gap, phase_gap_after | at least 10 ns | 18.7, 19.3 ns | 23.9, 24.7 ns | 14.3, 14.8 ns |
| phase_busy | at most 440 ns | 339.9 ns | 437.0 ns | 256.4 ns |
| phase_holdoff | at least 100 ns at ss_cold | | 139.8 ns | |

| Bench figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rate at 100 nA, kHz (function) | 197.09 | 174.07 | 224.84 |
| Rate at 1 uA, kHz (function) | 1929.6 | 1703.7 | 2204.9 |
| Supply current at 1 uA, uA (function) | 11.00 | 8.42 | 17.57 |
| Deepest virtual ground dip at 1 uA, mV (linearity) | -176.4 | -182.5 | -169.3 |
| Dip back within 1 mV of its level, ns after the pulse edge (linearity) | 188 | 244 | 143 |
| OTA quiescent current, uA (ota_block) | 7.30 | 5.83 | 9.86 |
| Comparator release at 5 mV of overdrive, ns, and current, uA (comp_block) | 87.3, 0.75 | 85.1, 0.73 | 89.4, 0.81 |
| Dump, hold-off, ns, and generator current at 2 MHz, uA (phase_block) | 194.5, 107.5, 1.21 | 248.6, 139.8, 0.97 | 147.2, 80.1, 1.90 |
| Decision counts at 10 nA, reference, +4 %, -4 % (decide) | 99, 103, 98 | 87, 91, 87 | 112, 117, 113 |
| Decision counts at 1 uA, reference, +4 %, -4 % (decide) | 96, 100, 97 | 85, 89, 85 | 110, 115, 110 |

The rates follow the packet charge, which moves with the MIM corner (0.505 pC at tt, 0.570 pC at ss_cold and 0.444 pC at ff_hot in the phase block bench). The gain is reported and not bound. The decision windows are 500 `clk` periods, at 100 kHz for 10 nA and 10 MHz for 1 uA, and the -4 % step is taken from the +4 % level.

Side runs on the schematic, outside CI, with `signoff sim` and a scratch corner or deck:
- The function bench with a 1.04 uA plateau at the ss process with low resistors and capacitors, 0 C and 1.62 V gave 2251.5 kHz with intervals of 444.0 ns to 444.3 ns and one trip for each packet. At ss_cold it gave 1769.9 kHz with intervals of 564.8 ns to 565.2 ns.
- Under mismatch, five of the twenty linearity samples at tt show two rising crossings of `fire` at each trip of one plateau, while each packet starts once. The cause is described in doc/design_notes.rst, and it stands open in signoff/pending.

signoff/pending lists every open item with its reason.

## CPU time

Each run of a bench is one ngspice thread, and the decision bench runs two at once for each corner. The table gives the thread time of each bench over its corners and samples in the `signoff run` above, read from the start and end times of each run's files, with nothing else running on the eight cores. The same `.ci/run` used 196.2 CPU minutes in all, against the 240 that 30 minutes on eight cores gives.

| Bench | Runs | Thread minutes |
|---|---|---|
| decide | 3 corners, 2 processes each | 115.2 |
| linearity | 3 corners and 20 mismatch samples | 76.9 |
| range | 3 corners at 70 C | 15.1 |
| supply | 3 corners, each also with two reference steps | 9.2 |
| function | 3 corners | 4.7 |
| startup | 3 corners | 2.9 |
| phase_block, comp_block, dump_block, ota, ota_block | 3 corners, and 20 samples of comp_block | 2.9 |
| Sum | | 226.8 |

The whole `signoff run` took 31.8 minutes on eight cores, and the whole `.ci/run` 32.5 minutes, which misses the 30 minutes that CI aims at by about two minutes. The decision bench sets the tail: each of its corners takes about 19 minutes in two processes.

Each plateau of the linearity and range benches runs as its own transient with a maximum step scaled to its period: 20 ns at 1 uA and 100 nA, 100 ns at 10 nA, 500 ns at 1 nA and 1 us at 300 pA. A side run of the linearity bench at tt with every maximum step halved moved the rates by at most 0.010 % (at 100 nA) and the worst residual from -1.401 % to -1.404 %. The decision bench at tt with both maximum steps halved (250 ns at 10 nA and 20 ns at 1 uA in CI) gave the same counts in every window. The supply bench runs at 10 ns, because at 20 ns a one-off late trip moved its eight-interval windows by 0.07 %.

## Commands

| Command | What it does |
|---|---|
| `make build` | Netlists every xschem leaf into build/xschem |
| `make sim` | Builds, then runs the function bench at tt and prints both rates and their ratio |
| `make test` | Python tests, `signoff run` on each configuration in signoff/, then prints signoff/pending |

`.ci/run` installs the Python packages that the tests import and runs `make test`.

## Sign-off

The project needs the `signoff` command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met yet. The run of this commit ends SIGNOFF OPEN, because the model, the counter's own bench and flow, and the drawn core are not built yet.
