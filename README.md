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
| lenif_ota | 74 um x 69 um | The four input devices in one row of sixteen two-finger units in common-centroid order, with a dummy on `vss` on its own diffusion at each end. The 1:3 cross mirrors in one row of eight two-finger units in the order `fx fy fx dx dy fy fy fx`, each diode sharing its centroid with its three outputs, half a unit either side of the row centre, with end dummies on `vdd`. The tail in four rows under the pair |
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

Capacitance-only extraction (`parasitics = "c"`) of the four leaves stands for the wiring inside them, so their schematics carry no wire loads.

Magic writes one transistor a finger, and each instance of the kit's MOS models adds about five inner nodes, so the drawn OTA's 182 fingers would more than double the cost of every whole-circuit run. The leaves are therefore simulated from sign-off's own extraction (`signoff extract`, taken through signoff/lenif_core.toml) with each set of parallel fingers merged into one instance by lenif/merge.py, with `m` and `mult` both equal to the finger count so that the kit's mismatch term, which scales as 1 / sqrt(l w mult), keeps its spread. Junction areas and perimeters are summed net by net, and every wiring capacitor is kept. `make merged` writes build/merged/CELL.spice, which signoff/lenif.toml names as each drawn leaf's `extracted` netlist, and fails unless the merged netlist has the same capacitance on every net and the same total width, junction area and perimeter in every device group as the extraction. The OTA goes from 182 instances to 29 and the comparator pair from 6 to 3.

The loads between leaves stay in spice/, estimated at about 0.1 fF/um of route from the floor plan. The `iin` route from the OTA's input to Cint's bus and on to the packet cell is about 80 um, and the `vint` route from the OTA's output along Cint's bus to the comparator pair about 150 um, against 35 fF and 45 fF of estimated load. These estimates are kept, because capacitance on `iin` and `vint` adds to the margins of the loop and the bench's 0.5 pF source dominates `iin`. The other estimates (20 fF on `vbn` and `vbp`, 15 fF on each phase line, 10 fF on each comparator node) also cover routes of the drawn sizes.

The drawn core is signed off in its own configuration of kind analog, signoff/lenif_core.toml, with DRC, LVS and one row on each leaf from a short deck at tt and the two extreme corners. Its run in the `.ci/run` named under Results ended SIGNOFF PASS, with DRC at zero in Magic's full rules and in the kit's KLayout deck and LVS matched for every leaf:

| Leaf | Area, um2 | Wiring, fF | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| lenif_ota | 5055.6 | 457.8 | ota_gm_drawn, uS | at least 78 | 99.80 | 82.57 | 122.80 |
| lenif_cint | 6451.6 | 500.1 | cint_ratio | 0.97 to 1.06 | 1.0456 | 1.0405 | 1.0516 |
| lenif_packet | 812.7 | 24.2 | packet_ratio | 0.98 to 1.04 | 1.0131 | 1.0171 | 1.0091 |
| lenif_comp_pair | 46.1 | 6.8 | comp_pair_offset, mV | at most 0.5 | 0.000 | 0.000 | 0.000 |

The wiring figure is the extraction's total capacitance besides the devices. The pair's offset is a DC figure of nominal devices, which the extracted wiring cannot move, so it reads zero while the fingers are drawn alike.

Its planted fault tests/faults/cint_unit_open.patch stops the bottom-plate wiring of Cint one column short, and LVS catches it.

## Counter

lenif_counter counts the packets of `pulse` in back-to-back windows of `window` `clk` periods and compares each window with the one before it. Its logic bench (benches/logic.py) runs two Icarus testbenches on the RTL alone, so it has no corners.

| Testbench | Checks |
|---|---|
| benches/lenif_counter_tb.sv | `valid` in every `clk` period, and `count` and `rise` at every decision and between decisions, against a behavioural reference |
| benches/lenif_counter_reset_tb.sv | `count`, `rise` and `valid` known at every `clk` edge and between edges from the first reset on, and 0 during reset, with `pulse` running through four resets (one shorter than a `clk` period, one released on a `clk` edge and one on a `pulse` edge) and a change of `window` while counting |

The reference time-stamps each rising edge of `pulse`. The packet is taken into the first synchroniser stage at the first `clk` edge after it, into the second at the next edge, and into the window of the edge after that. Counting starts at the third edge after `rst_n` rises. Pulse edges are kept 1 ns from every `clk` edge, so the simulation has no race at the first stage. The first decision after reset has its count checked and its `rise` left out.

The pulse rates come from `stimulus_rates()` in benches/logic.py, the ideal rates of 1 nA, 10 nA, 100 nA, 1 uA and 1.3 uA at 0.5 pC. Each rate runs six windows (two at the rate, then +4 %, -4 %, +1 % and -1 %) with periods spread by 5 % from a fixed-seed generator and widths of 150 ns to 250 ns. `clk` is 100 kHz for 2 kHz and 20 kHz and 10 MHz above, and the window is 500 or 5000 periods for about 100 counts. Three more cases at 10 MHz follow: four windows of 500 periods with exactly 100 pulses each, twelve windows of 3 periods, and three of 65535 periods at 2.6 MHz.

The bench prints `logic.failures`, the failed checks of both testbenches, and fails without a figure when a compile warns or fails, a simulation crashes or runs past 120 s, or a summary line is missing or garbled. A `signoff sim` of it at tt gave 0 failures in 458408 checks over 49 windows (18 rising, 17 falling and 6 equal) and 551 checks of the reset test, in 6 s.

The planted fault tests/faults/sync_stage_dropped.patch drops one synchroniser stage, so each packet is counted one `clk` period early. The bench gave 17 failures with it.

## Results

Every row below is judged with the four drawn leaves (lenif_ota, lenif_cint, lenif_packet and lenif_comp_pair) simulated from their capacitance-only extraction with parallel fingers merged, and lenif_bias, lenif_comp_stage and lenif_phase from their schematics with junction areas. Estimated wire loads stand for the routes between leaves. The figures come from the `signoff run signoff/lenif.toml` of one `.ci/run` in a clean clone of commit eb72903 with an empty HOME, and the bench figures from the same run's logs. Later commits change only documents, signoff/pending and the benches' `minutes`, and the `.ci/run` of commit 08ecf09 gave the same values to the last digit. The typical corner tt is 1.8 V and 27 C, ss_cold is the slow process at 1.62 V and 0 C with high resistors and capacitors, and ff_hot is the fast process at 1.98 V and 70 C with low resistors and capacitors. `signoff` labels every row "on the schematic" because the configuration is of kind models, whatever the leaves' netlists.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| decision | at least 4 correct bits | 4 | 4 | 4 | met |
| function_typical | rate ratio 9.5 to 10.5 | 9.817 |  |  | met |
| function | rate ratio 9.5 to 10.5 | 9.817 | 9.814 | 9.832 | met |
| linearity | at most 2 % | 1.220 % | 1.207 % | 1.123 % | met |
| linearity_mismatch | at most 2 % over 20 samples at tt | 0.382 % to 1.444 % | | | met |
| virtual_ground | at most 5 mV | 1.39 mV | 4.61 mV | 0.88 mV | met |
| supply_step | at most 0.3 % | 0.182 % | 0.289 % | 0.173 % | met |
| supply_current | at most 12 uA at tt | 11.24 uA |  |  | met |
| ota_phase_margin | at least 55 degrees, Cp on and off | 71.1, 61.1 | 73.0, 61.9 | 69.7, 60.1 | met |
| bias_startup | at most 20 us | 3.71 us | 6.59 us | 0.00 us | met |
| linearity_stretch (stretch) | at most 0.5 % | 1.220 % | 1.207 % | 1.123 % | missed |
| range_300p (stretch), at 70 C | at most 2 % | 0.161 % | 0.187 % | 0.131 % | met |
| gain (reported) |  | 1.920 kHz/nA | 1.695 kHz/nA | 2.188 kHz/nA |  |

| Own row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| interval_spread | at least 90 % | 99.62 % | 99.98 % | 99.87 % |
| fire_single_edge | 0 | 0 | 0 | 0 |
| unpaired_trips | 0 | 0 | 0 | 0 |
| dump_settling | at most 0.1 % | 0.074 % | 0.057 % | 0.079 % |
| supply_known_vpre | 0.27 % to 0.33 % | 0.305 % | 0.308 % | 0.299 % |
| supply_known_vref | -0.33 % to -0.27 % | -0.317 % | -0.318 % | -0.325 % |
| ota_gm | at least 78 uS | 99.8 uS | 82.6 uS | 122.8 uS |
| ota_gain | at least 60 dB | 80.4 dB | 80.5 dB | 82.1 dB |
| ota_large_signal | 0.7 to 1.9 | 0.883 | 0.749 | 1.099 |
| comparator_hysteresis | 5 mV to 6 mV | 5.70 mV | 5.56 mV | 5.76 mV |
| comparator_edge | at most 2 ns | 0.47 ns | 0.56 ns | 0.44 ns |
| phase_gap | at least 10 ns | 18.3 ns | 23.1 ns | 14.0 ns |
| phase_gap_after | at least 10 ns | 18.3 ns | 23.4 ns | 14.1 ns |
| phase_busy | at most 440 ns | 339.1 ns | 436.2 ns | 255.8 ns |
| phase_holdoff | at least 100 ns at ss_cold |  | 140.6 ns |  |
| phase_trip_to_dump | at most 40 ns | 25.4 ns | 32.0 ns | 21.4 ns |
| phase_vbn_kick | at most 5 mV | 1.31 mV | 0.86 mV | 3.01 mV |
| fire_single_edge_mismatch | 0 over 20 samples | 0 to 0 | | |
| comparator_hysteresis_mismatch | 2.5 mV to 9 mV over 20 samples | 5.34 mV to 5.89 mV | | |
| comparator_edge_mismatch | at most 2 ns over 20 samples | 0.43 ns to 0.52 ns | | |
| phase_trip_to_dump_mismatch | at most 40 ns over 20 samples | 23.6 ns to 28.1 ns | | |

| Bench figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rate at 100 nA and at 1 uA, kHz (function) | 193.24, 1897.0 | 170.71, 1675.3 | 220.03, 2163.3 |
| Supply current at 1 uA, uA (function) | 11.24 | 8.57 | 15.99 |
| Deepest virtual ground dip at 1 uA, mV, and its return within 1 mV, ns (linearity) | -175.2, 173 | -181.4, 232 | -167.7, 141 |
| OTA quiescent current, uA (ota_block) | 7.92 | 5.96 | 11.16 |
| Comparator release at 5 mV of overdrive, ns, and current, uA (comp_block) | 84.3, 0.81 | 85.0, 0.78 | 84.5, 0.87 |
| Dump and hold-off, ns, and generator current at 2 MHz, uA (phase_block) | 194.6, 107.9, 1.26 | 249.1, 140.6, 1.02 | 147.3, 80.4, 1.98 |
| Decision counts at 10 nA, reference, +4 %, -4 % (decide) | 97, 100, 96 | 85, 88, 85 | 109, 115, 109 |
| Decision counts at 1 uA, reference, +4 %, -4 % (decide) | 95, 99, 94 | 83, 87, 84 | 108, 112, 108 |

The project's own rows above hold block budgets and bench checks. The rates follow the packet charge, which moves with the MIM corner and with the stray of the drawn packet cell (about 18 fF on `cp`, most of it metal4 over the bottom plate counted again by the extraction, see doc/design_notes.rst). The gain is reported and not bound. The decision windows are 500 `clk` periods, at 100 kHz for 10 nA and 10 MHz for 1 uA, and the -4 % step is taken from the +4 % level.

The linearity error is the compression at 1 uA that the OTA's tracking error leaves, and it is negative at every corner. The stretch row of 0.5 % would need an OTA Gm of about 330 uS, which the supply row does not allow. The virtual ground at ss_cold and the supply step at ss_cold are the rows with the least room, 4.61 of 5 mV and 0.289 of 0.3 %.

The figures moved as follows against the run of the drawn core with one instance a finger, whose table this one replaces. Merging the fingers alone, in a whole `signoff run` of commit f6c1adb, moved no row at a corner by more than 0.007 points of its percentage (the 300 pA stretch row at tt, 0.160 % to 0.166 %, and dump settling at tt, 0.048 % to 0.052 %), 0.01 mV of virtual ground or 0.05 degrees of phase margin, and the rate ratio by at most 0.01 %. The mismatch samples drew again, because each merged group takes one draw of the kit's mismatch term where each finger took its own, with the same spread; the range over 20 samples went from 0.480 % to 1.597 % to 0.405 % to 1.450 %. Drawing the OTA's end dummies on diffusions of their own then took the phantom 0.13 pF off `tail`. The virtual ground at ss_cold went from 4.93 mV to 4.61 mV, dump settling at ss_cold from 0.084 % to 0.057 % and at tt from 0.052 % to 0.074 %, and the OTA's large-signal ratio at ss_cold, read now at abstol 1e-12 in its bench, from 0.737 to 0.749. The 100 ns step of the supply bench and of the 100 nA plateaus moved no figure by more than 0.001 points (doc/design_notes.rst, CPU time).

The planted fault no_startup, which removes the bias start-up branch, fails bias_startup at every corner.

Side runs outside CI, with `signoff sim` on the schematic of the landed first cut (doc/design_review.rst names them): the function bench with a 1.04 uA plateau at the ss process with low resistors and capacitors, 0 C and 1.62 V gave 2251.5 kHz with intervals of 444.0 ns to 444.3 ns and one trip for each packet, and at ss_cold 1769.9 kHz with intervals of 564.8 ns to 565.2 ns. They were not run again on the drawn core.

signoff/pending lists every open item with its reason.

## Flow

The counter is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, platform sky130hd). flow/run.sh runs the flow's own Makefile where it is installed, with `DESIGN_CONFIG` set to flow/lenif_counter/config.mk, and every stage is written into build/flow. The flow bench (benches/flow.py) runs the script afresh and reads the routed design's reports.

| Setting | Value |
|---|---|
| `clk` | 50 ns (20 MHz), uncertainty 0.25 ns for setup and 0.1 ns for hold |
| `pulse` | 500 ns (2 MHz), high for 150 ns |
| Corners | slow on sky130_fd_sc_hd__ss_100C_1v60, fast on sky130_fd_sc_hd__ff_n40C_1v95, from the PDK's Liberty |
| Derate | 5 %, early and late, on cell and net delays |
| Floorplan | 100 um x 100 um die, 80 um x 80 um core, placement density 0.65 |
| Ports | inputs driven by buf_2, outputs loaded by 10 fF with 10 ns of output delay |
| Threads | 2 (`NUM_CORES`) |

The toggle level crosses from `pulse` into `clk` through the two-stage synchroniser, so its delay is bounded to 10 ns with clock latency ignored and it has no hold check. `rst_n` and `window` are false paths, because `rst_n` is released through its own synchroniser and `window` is set on pins and held while the counter runs. The flow's own timing repair after the clock tree is skipped, and flow/lenif_counter/post_cts.tcl repairs setup and hold (0.1 ns of hold margin) against the SDC read again with the tree's clocks propagated. flow/lenif_counter/corner_slack.tcl writes the worst setup and hold slack of each corner of the routed design, timed on its extracted parasitics, and the bench fails unless they agree with the flow's own worst slacks.

| Figure | Value |
|---|---|
| Cells after synthesis | 256, 56 of them flip-flops, 2955 um2 |
| Detailed-router violations | 0 |
| Nets with antenna violations | 0 |
| Worst setup slack, slow and fast | 8.938 ns, 9.691 ns |
| Worst hold slack, slow and fast | 0.495 ns, 0.108 ns |

The worst setup path is the synchroniser's bounded crossing. A run takes 1.6 minutes of wall time and about 2 thread minutes.

## CPU time

Each run of a bench is one ngspice thread, and the decision bench runs its two halves one after the other. The table gives the thread time of each bench over its corners and samples in the `signoff run` of the `.ci/run` of commit 08ecf09 in a clean clone with an empty HOME, read from the first and last file times of each run's folder, with nothing else running on the eight cores. The speed of a machine is given by the function bench of commit 6d9ef9d (the landed first cut, on its schematic) at tt, run alone. It took 105 s on this machine just after that run and 184 s on the slowest machine met, so the budget of 200 thread minutes there is 114.5 thread minutes here.

| Bench | Runs | Thread minutes | Longest run, minutes |
|---|---|---|---|
| linearity | 3 corners and 20 mismatch samples | 52.6 | 2.5 |
| decide | 3 corners, two halves each | 42.1 | 15.9 |
| range | 3 corners at 70 C | 8.7 | 3.2 |
| phase_block, comp_block | 3 corners and 20 samples each | 8.3 | 0.3 |
| supply | 3 corners, each also with two reference steps | 7.4 | 0.9 |
| function | 3 corners | 4.8 | 1.7 |
| startup, dump_block, ota, ota_block | 3 corners each | 2.7 | 0.9 |
| Sum | | 126.7 | |

The whole `signoff run signoff/lenif.toml` took 16.2 minutes of wall time and the whole `.ci/run` 16.7 minutes. The sum misses the budget by 11 %, and the budget is listed in signoff/pending. The same machine varies: an earlier `.ci/run` of commit eb72903, with the same figures to the last digit, took 161.3 thread minutes and 21.2 minutes, where the reference had taken 110 s. A two-core machine of this speed would finish in about 65 minutes, and one of the slowest kind met in about 111 minutes, near CI's 120.

Three changes were tried against the budget, each checked against a finer step or a tighter tolerance:
1. The drawn leaves are simulated from their merged extraction (see Layout). The function bench at tt took 202 s with one instance a finger (commit 4c761c2) and 103 s merged (commit eb72903), the two run side by side. A whole `signoff run` of commit f6c1adb, with six runs at once and side runs beside it, took 143.1 thread minutes.
2. The supply bench and the 100 nA plateaus run at a 100 ns maximum step instead of 10 ns and 20 ns, which moved no figure by more than 0.001 points. The 100 nA plateau of a linearity run fell from 14857 to 11923 timepoints, and the supply bench at tt from 327 s to 272 s for its three runs.
3. Looser tolerances, in side runs of the function bench at tt: reltol 1e-4 took 65 s against 87.5 s but locked the 1 uA plateau only after 10.6 us, reltol 3e-5 moved the rates by -0.27 % and -0.16 %, and trtol 70 saved 12 % and moved them by -0.19 % and -0.21 %. None was kept (doc/design_notes.rst, CPU time).

What remains is the cost of a packet. Each packet takes about 650 timepoints at tt in the rate benches, clustered at the comparator's trip and at each edge of the phase generator, whose 101 transistors are 57 % of the 177 instances of the merged circuit. A linearity run simulates about 70 packets and each half of the decision bench about 300. A phase generator with fewer gates and fewer edges a packet is the lever left, and it is a change to the circuit that every phase and whole-circuit row must see again.

The bench set was cut earlier as follows, each change checked against a run at half its step or a tighter tolerance:
- ngspice cuts its transient tolerance trtol from 7 to 1 in any deck with XSPICE devices, which doubled the timepoints of the analog blocks in the decision bench. The bench sets `xtrtol` back to 7.
- The decision bench runs at reltol 1e-4, its halves one after the other, from a sine `clk` that the counter's input bridge squares, and with a 1 us maximum step at 10 nA. Against reltol 1e-5 one 10 nA window gained or lost one packet and every rise bit held (99, 103, 98 against 99, 102, 99 at tt). Against a 500 ns step the 10 nA counts were 96, 101, 96 against 97, 100, 96, and the 1 uA counts were equal.
- Rate windows start 5 us into a plateau, where the 1 uA intervals have settled to 0.01 %, so the 1 uA plateaus run 13 us instead of 40 us. At tt the 1 uA rate moved from 1929.6 kHz (77 packets) to 1929.4 kHz.
- The 100 nA plateaus run 92 us, and the 10 nA and 1 nA plateaus keep two intervals beyond the eight that a rate needs at ss_cold, at maximum steps of 400 ns and 2 us. Halving those steps moved no rate by more than 0.001 %, and the 300 pA rate at a 1 us step read 0.587676 kHz against 0.587678 kHz at 2 us.
- Gear integration and the KLU solver were slower, and a larger `itl4` changed nothing.

Each bench's `minutes` is three times its longest run in the run of eb72903, scaled to the slowest machine by the reference (184 s over 110 s).

## Commands

| Command | What it does |
|---|---|
| `make build` | Netlists every xschem leaf into build/xschem, draws every layout script into build/layout, extracts and merges the drawn leaves into build/merged, and compiles the counter for the decision bench |
| `make merged` | Extracts the drawn leaves with `signoff extract` and merges their parallel fingers, failing on any net or device group that differs |
| `make layout` | Draws the layouts alone, each with Magic's full DRC at zero |
| `make render` | Renders the PNGs of the drawn leaves in doc/ from the built GDS |
| `make sim` | Builds, then runs the function bench at tt and prints both rates and their ratio |
| `make flow` | Runs the stock OpenROAD flow on the counter into build/flow and prints its violations and worst slacks |
| `make test` | Python tests, `signoff run` on each configuration in signoff/, then prints signoff/pending |
| `python3 benches/logic.py` | Runs the counter's testbench and reset test in Icarus in build/logic and prints their failures |

`.ci/run` installs the Python packages that the tests import, checks that the tools it runs are there, and runs `make test`.

## Sign-off

The project needs the `signoff` command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met yet. signoff/lenif_core.toml, the drawn core, ends SIGNOFF PASS. signoff/lenif.toml ends SIGNOFF OPEN, because the model's fine sweep is not recorded yet. signoff/pending also lists the CPU budget of a whole run, which is missed (see CPU time).
