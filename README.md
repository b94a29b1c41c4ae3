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
| lenif_ota | xschem, drawn | NMOS-input recycling folded cascode (split pair, K = 3 cross mirrors), sourcing side boosted in a dip by switched mirror copies, fold nodes clamped so the boost lets go as the dip ends |
| lenif_cint | xschem, drawn | Cint of eight 22.4 um cap_mim_m3_1 units (8.14 pF) from `iin` to `vint`, and a 21 um unit (0.90 pF) from `vint` to `vss` |
| lenif_packet | xschem, drawn | Cp of 1 pF, precharge switch, dump T-switch with its middle clamped to `vref`, half-size devices that cancel each switch's charge |
| lenif_comp_pair | xschem, drawn | Comparator NMOS input pair in ABBA order with end dummies |
| lenif_comp_stage | xschem | Tail, non-latching load, 5.5 mV of hysteresis from a 23 nA current steered by the decided state, second stage, current-limited inverter, Schmitt trigger and driver that give `fire` an edge of about 0.5 ns |
| lenif_phase | xschem | Run latch held idle by a trip memory and released only by its own transition, non-overlap phases with their own bias diode, dump timer on res_high_po and MIM, precharge hold-off, drivers, `pulse` buffer |
| lenif_integrator | SPICE | lenif_ota and lenif_cint |
| lenif_comp | SPICE | lenif_comp_pair and lenif_comp_stage |
| lenif_top | SPICE | The whole oscillator |
| lenif_counter | SystemVerilog | Pulse counter over two windows with a rise-or-fall bit, used by the decision bench |

Leaf cells are in xschem/, their layouts in layout/, the SPICE levels above them in spice/, the counter in rtl/, and benches in benches/. Devices are nfet_01v8, pfet_01v8, cap_mim_m3_1 and res_high_po only.

## Ports

| Port of lenif_top | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 V to 1.98 V |
| vss | ground | |
| vref | input | Virtual ground reference, 0.65 V |
| vpre | input | Precharge reference, `vref` - 0.5 V |
| iin | input | Virtual ground, where the input current enters |
| pulse | output | High during each dump, 0 to `vdd` CMOS |

## Layout

The integrator, the packet capacitor with its switches and the comparator input pair are drawn. Each leaf is one Magic Tcl script in layout/ that places the kit's own devices through Magic's sky130 device procedures and wires them by hand. `make build` draws them into build/layout/, where Magic's full DRC must read zero. No layout, GDS or extraction is committed.

| Leaf | Size | Matching |
|---|---|---|
| lenif_ota | 74 um x 69 um | The four input devices in one row of sixteen two-finger units in common-centroid order, with a dummy on `tail` at each end. The 1:3 cross mirrors in one row of eight two-finger units, each ratio's centroid at the row centre, with end dummies on `vdd`. The tail in four rows under the pair |
| lenif_cint | 127 um x 51 um | Cint as eight 22.4 um units in a 2 x 4 array, top plates on `iin` and bottom plates on `vint`, with the 21 um load beside them |
| lenif_packet | 24 um x 34 um | Cp with its bottom plate on `vss` above the switches, each switch with its cancelling device beside it, the T-switch's two dump fingers sharing the `middle` diffusion, phase lines routed away from `iin` |
| lenif_comp_pair | 6.5 um x 7.1 um | ABBA on one diffusion, with a dummy on `vss` on its own diffusion at each end |

| lenif_ota | lenif_cint | lenif_packet | lenif_comp_pair |
|---|---|---|---|
| ![lenif_ota](doc/lenif_ota.png) | ![lenif_cint](doc/lenif_cint.png) | ![lenif_packet](doc/lenif_packet.png) | ![lenif_comp_pair](doc/lenif_comp_pair.png) |

The PNGs are rendered from the built GDS by `make render` (doc/render_layout.py).

The leaves are placed as below. The OTA sits beside Cint's `iin` bus, the packet cell below the OTA's input, and the comparator pair at the end of Cint's `vint` bus.

```
  +---------------+   +-----------------------------------------------+
  |               |   | iin bus                                       |
  |   lenif_ota   |===| lenif_cint                                    |
  |               |   | vint bus ------------------------+            |
  +---------------+   +----------------------------------|------------+
  | lenif_packet  |   lenif_comp_pair, lenif_comp_stage  +
  +---------------+   lenif_phase, lenif_bias
```

Capacitance-only extraction (`parasitics = "c"`) of the four leaves stands for the wiring inside them, so their schematics carry no wire loads. The loads between leaves stay in spice/, estimated at about 0.1 fF/um of route from the floor plan. The `iin` route from the OTA's input to Cint's bus and on to the packet cell is about 80 um, and the `vint` route from the OTA's output along Cint's bus to the comparator pair about 150 um, against 35 fF and 45 fF of estimated load. These estimates are kept, because capacitance on `iin` and `vint` adds to the margins of the loop and the bench's 0.5 pF source dominates `iin`. The other estimates (20 fF on `vbn` and `vbp`, 15 fF on each phase line, 10 fF on each comparator node) also cover routes of the drawn sizes.

The drawn core is signed off in its own configuration of kind analog, signoff/lenif_core.toml, with DRC, LVS and one row on each leaf from a short deck at tt and the two extreme corners:

CORE_TABLE

Its planted fault tests/faults/cint_unit_open.patch stops the bottom-plate wiring of Cint one column short, and LVS catches it.

## Results

The figures below come from one `signoff run signoff/lenif.toml -j 6` of an earlier commit of this work, in which lenif_cint, lenif_packet and lenif_comp_pair were simulated from their capacitance-only extraction and lenif_ota from its schematic with inner wire loads of 10 fF and 3 fF, with the fold clamps at 1 um and the earlier ota_block deck (whose transient stalled at tt, so ota_gm, ota_gain and ota_large_signal read no value there). lenif_bias, lenif_comp_stage and lenif_phase are schematics with junction areas, and estimated wire loads stand for the routes between leaves. The typical corner tt is 1.8 V and 27 C, ss_cold is the slow process at 1.62 V and 0 C with high resistors and capacitors, and ff_hot is the fast process at 1.98 V and 70 C with low resistors and capacitors. `signoff` labels every row "on the schematic" because the configuration is of kind models, whatever the leaves' netlists.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_typical | rate ratio 9.5 to 10.5 | 9.807 |  |  | met |
| function | rate ratio 9.5 to 10.5 | 9.807 | 9.790 | 9.827 | met |
| linearity | at most 2 % | 1.278 % | 1.391 % | 1.153 % | met |
| linearity_mismatch | at most 2 % over 20 samples at tt | 0.259 % to 1.398 % | | | met |
| virtual_ground | at most 5 mV | 0.39 mV | 3.60 mV | 1.94 mV | met |
| supply_step | at most 0.3 % | 0.178 % | 0.205 % | 0.183 % | met |
| decision | at least 4 correct bits | 4 | 4 | 4 | met |
| supply_current | at most 12 uA at tt | 11.01 uA |  |  | met |
| ota_phase_margin | at least 55 degrees, Cp on and off | 72.7, 63.2 | 74.5, 63.7 | 71.6, 62.4 | met |
| bias_startup | at most 20 us | 3.04 us | 5.95 us | 1.04 us | met |
| linearity_stretch (stretch) | at most 0.5 % | 1.278 % | 1.391 % | 1.153 % | missed |
| range_300p (stretch), at 70 C | at most 2 % | 0.161 % | 0.182 % | 0.129 % | met |
| gain (reported) |  | 1.917 kHz/nA | 1.698 kHz/nA | 2.182 kHz/nA |  |

| Own row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| interval_spread | at least 90 % | 99.97 % | 99.99 % | 99.97 % |
| fire_single_edge | 0 | 0 | 0 | 0 |
| unpaired_trips | 0 | 0 | 0 | 0 |
| dump_settling | at most 0.1 % | 0.019 % | 0.069 % | 0.007 % |
| supply_known_vpre | 0.27 % to 0.33 % | 0.305 % | 0.305 % | 0.305 % |
| supply_known_vref | -0.33 % to -0.27 % | -0.317 % | -0.317 % | -0.320 % |
| ota_gm | at least 78 uS |  |  |  |
| ota_gain | at least 60 dB |  |  |  |
| ota_large_signal | 0.7 to 1.9 |  |  |  |
| comparator_hysteresis | 5 mV to 6 mV | 5.70 mV | 5.56 mV | 5.76 mV |
| comparator_edge | at most 2 ns | 0.47 ns | 0.56 ns | 0.44 ns |
| phase_gap | at least 10 ns | 18.3 ns | 23.1 ns | 14.0 ns |
| phase_gap_after | at least 10 ns | 18.3 ns | 23.4 ns | 14.1 ns |
| phase_busy | at most 440 ns | 339.1 ns | 436.2 ns | 255.8 ns |
| phase_holdoff | at least 100 ns at ss_cold |  | 140.6 ns |  |
| phase_trip_to_dump | at most 40 ns | 25.4 ns | 32.0 ns | 21.4 ns |
| phase_vbn_kick | at most 5 mV | 1.31 mV | 0.86 mV | 3.01 mV |
| fire_single_edge_mismatch | 0 over 20 samples | 0 to 0 | | |
| comparator_hysteresis_mismatch | 2.5 mV to 9 mV over 20 samples | 5.37 mV to 6.01 mV | | |
| comparator_edge_mismatch | at most 2 ns over 20 samples | 0.42 ns to 0.50 ns | | |
| phase_trip_to_dump_mismatch | at most 40 ns over 20 samples | 23.6 ns to 28.1 ns | | |

| Bench figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rate at 100 nA and at 1 uA, kHz (function) | 192.99, 1892.7 | 171.11, 1675.2 | 219.54, 2157.4 |
| Supply current at 1 uA, uA (function) | 11.01 | 8.76 | 15.17 |
| Deepest virtual ground dip at 1 uA, mV, and its return within 1 mV, ns (linearity) | -176.4, 190 | -183.0, 245 | -168.8, 141 |
| OTA quiescent current, uA (ota_block) | 7.62 | 6.07 | 10.26 |
| Comparator release at 5 mV of overdrive, ns, and current, uA (comp_block) | 84.3, 0.81 | 85.0, 0.78 | 84.5, 0.87 |
| Dump and hold-off, ns, and generator current at 2 MHz, uA (phase_block) | 194.6, 107.9, 1.26 | 249.1, 140.6, 1.02 | 147.3, 80.4, 1.98 |
| Decision counts at 10 nA, reference, +4 %, -4 % (decide) | 96, 101, 96 | 85, 89, 85 | 108, 114, 108 |
| Decision counts at 1 uA, reference, +4 %, -4 % (decide) | 95, 98, 95 | 83, 87, 84 | 107, 112, 109 |

The project's own rows above hold block budgets and bench checks. The rates follow the packet charge, which moves with the MIM corner and with the stray of the drawn packet cell (about 18 fF on `cp`, most of it metal4 over the bottom plate counted again by the extraction, see doc/design_notes.rst). The gain is reported and not bound. The decision windows are 500 `clk` periods, at 100 kHz for 10 nA and 10 MHz for 1 uA, and the -4 % step is taken from the +4 % level.

The linearity error is the compression at 1 uA that the OTA's tracking error leaves, and it is negative at every corner. The stretch row of 0.5 % would need an OTA Gm of about 330 uS, which the supply row does not allow. The virtual ground at ss_cold and the packet change for a longer dump at ss_cold are the rows with the least room on the drawn core. They pull the OTA's fold clamps in opposite directions, and the 0.8 um clamps leave both met by under 0.1 mV and 0.02 % (doc/design_notes.rst, Layout).

With lenif_ota drawn and extracted, side runs with `signoff sim` read a virtual ground error of -4.92 mV at ss_cold, a packet change of -0.085 % at ss_cold and +0.074 % at ff_hot for a dump 20 % longer, and 69.7 and 60.0 degrees of phase margin with Cp on and off at ff_hot (doc/design_notes.rst, Layout).

The planted fault no_startup, which removes the bias start-up branch, fails bias_startup at every corner.

Side runs outside CI, with `signoff sim` on the schematic of the landed first cut (doc/design_review.rst names them): the function bench with a 1.04 uA plateau at the ss process with low resistors and capacitors, 0 C and 1.62 V gave 2251.5 kHz with intervals of 444.0 ns to 444.3 ns and one trip for each packet, and at ss_cold 1769.9 kHz with intervals of 564.8 ns to 565.2 ns. They were not run again on the drawn core.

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
| `make build` | Netlists every xschem leaf into build/xschem, draws every layout script into build/layout, and compiles the counter for the decision bench |
| `make layout` | Draws the layouts alone, each with Magic's full DRC at zero |
| `make render` | Renders the PNGs of the drawn leaves in doc/ from the built GDS |
| `make sim` | Builds, then runs the function bench at tt and prints both rates and their ratio |
| `make test` | Python tests, `signoff run` on each configuration in signoff/, then prints signoff/pending |

`.ci/run` installs the Python packages that the tests import, checks that the tools it runs are there, and runs `make test`.

## Sign-off

The project needs the `signoff` command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met yet. signoff/lenif_core.toml, the drawn core, ends SIGNOFF PASS. signoff/lenif.toml ends SIGNOFF OPEN, because the model and the counter's own bench and flow are not built yet.
