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
| lenif_phase | xschem | Run latch held idle by a trip memory and released only by its own transition, non-overlap phases with their own bias diode, dump timer on res_high_po with a ramp of gate oxide and MIM, precharge hold-off, drivers, `pulse` buffer |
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

The pulse rates come from `stimulus_rates()` in benches/logic.py, the model's rates at tt (doc/model_parameters.csv, see Model) at 1 nA, 10 nA, 100 nA, 1 uA and 2 uA, the last at the busy-time limit of 2.83 MHz. Each rate runs six windows (two at the rate, then +4 %, -4 %, +1 % and -1 %) with periods spread by 5 % from a fixed-seed generator and widths of 150 ns to 250 ns. `clk` is 100 kHz for the two lowest rates and 10 MHz above, and the window is 500 or 5000 periods for about 100 counts. Three more cases at 10 MHz follow: four windows of 500 periods with exactly 100 pulses each, twelve windows of 3 periods, and three of 65535 periods at the busy-time limit.

The bench prints `logic.failures`, the failed checks of both testbenches, and fails without a figure when a compile warns or fails, a simulation crashes or runs past 120 s, or a summary line is missing or garbled. On the model tables that `make model` wrote at commit 8f2cc04 it gave 0 failures in 458408 checks, over 49 windows (18 rising, 15 falling and 8 equal) and 551 checks of the reset test, in 6 s.

The planted fault tests/faults/sync_stage_dropped.patch drops one synchroniser stage, so each packet is counted one `clk` period early. The bench gave 5 failures with it in the `.ci/run` of commit 164ba9b, on the model's rates of commit 8f2cc04, and 22 on the earlier rates in the `.ci/run` of commit e7712a8.

## Model

lenif/model.py gives the rate as

```
f = (Iin + I_leak) / (Q0 + Cp Iin / Gm),   at most 1 / t_busy
```

Q0 is the packet charge at zero input, and Cp Iin / Gm the growth of each packet by the OTA's tracking error, a dead time Cp / Gm in every period. I_leak is the current that the circuit itself puts into the virtual ground. The model bench (benches/model.py) takes every parameter from block runs at the corner, on the netlists of the other benches, and then runs the whole oscillator at 100 nA for about 16 intervals after lock. It prints `model.agreement_pct`, the model's rate against the transistors' as a magnitude, and `model.agreement_signed_pct` with its sign.

| Parameter | Block run |
|---|---|
| Q0, Cp, Cint | Bias, integrator, comparator as load, phase generator and packet cell in closed loop with no input current, on four requests 2 us apart. The charge through a 0 V source into the packet cell over each whole cycle, over the swing of `cp` during the dump, and over the step of `vint`, the first packet left out |
| Gm, DC gain | The OTA open loop with its output held, at 100 Hz |
| I_leak | The idle integrator and packet cell with `iin` held at `vref` through 100 Ohm, operating point |
| t_busy | The phase generator on a held request, mean period of `ph1` |
| Comparator delay | `vint` falling through `vth` at the slope of 1 uA on 8.14 pF from 10 kOhm, to `fire` at `vdd`/2 |
| Trip noise, packet noise | .noise, below |

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise is an estimate from .noise at fixed operating points, run with the Sparse solver (lenif/noise.py). The integrator deck holds the packet cell in its dump and reads the noise on `cp`, and between packets the noise at `vint`, from 1 Hz to 100 GHz. The comparator deck holds `vint` 1 mV above the falling trip and refers the first stage's output noise to its input. A third deck checks one res_high_po unit against 4kTR, because poly resistors that make no noise would leave the bias out of the estimate. The trip noise moves each trip by its value times Cint / Iin, and because integration never stops it does not add up over a window. The packet noise (the noise on `cp` when the dump ends and kT/C of the precharge) adds up from packet to packet. The period jitter is sqrt(2 sigma_t^2 + (sigma_Q / Iin)^2), where sigma_t is the trip's and sigma_Q the packet's.

The decision error rate is drawn from a fixed seed over 200000 start phases. The packet phase walks by the packet noise over two windows of 256 reference periods, and each window boundary moves by the trip noise. A step up is decided wrongly when the second count is not above the first, and a step down when it is above. The model bench prints the worst of +1 % and -1 % at 10 nA and at 1 uA as `model.decision_error_pct`.

`make model` runs the model bench at the three corners, at tt with transistor spot checks at 3 nA, 30 nA and 300 nA, and lenif/sweep.py writes the fine sweep from 300 pA to 1.6 uA at 40 points a decade, the spot checks and the decision error rate for steps of 0.1 % to 2 % into doc/model_*.csv. The datasheet gives the figures.

The planted fault tests/faults/long_bias_resistor.patch draws the bias cell's resistor 1.5 times too long, which lowers Gm by a third. In `signoff sim` of a patched copy, on the extracted core, it fails ota_gm at tt (67.1 uS) and ss_cold (55.2 uS) and meets it at ff_hot (82.7 uS), and the model bench at tt reads `gm_us` 67.1 and Q0 535.9 fC against 99.8 uS and 516.2 fC, and still agrees with the transistors within 0.29 %. The bias cell is not drawn, so its patched schematic is what every bench simulates.

## Results

The datasheet, doc/datasheet.rst, gives every row at the three corners with its source and run, the model's parameters and noise estimate, and the plots. In the `.ci/run` of commit 164ba9b in a clean clone with an empty HOME, `signoff run signoff/lenif.toml` ended SIGNOFF PASS with every binding row met, and the stretch row linearity_stretch missed (1.387 % at ss_cold against 0.5 %). `signoff run signoff/lenif_core.toml` ended SIGNOFF PASS. Every planted fault was caught in its run:

| Fault | Patch | Caught by |
|---|---|---|
| no_startup | The bias start-up branch removed | bias_startup, 1000 us at every corner |
| long_bias_resistor | The bias resistor 1.5 times too long | ota_gm, 55.2 uS to 82.7 uS over the corners, two of three below 78 uS |
| sync_stage_dropped | One stage of the counter's synchroniser dropped | logic_bench, 5 failures |
| cint_unit_open | Cint's bottom-plate wiring one column short | LVS of lenif_cint, in signoff/lenif_core.toml |

Side runs outside CI, with `signoff sim` on the schematic of the landed first cut (doc/design_review.rst names them): the function bench with a 1.04 uA plateau at the ss process with low resistors and capacitors, 0 C and 1.62 V gave 2251.5 kHz with intervals of 444.0 ns to 444.3 ns and one trip for each packet, and at ss_cold 1769.9 kHz with intervals of 564.8 ns to 565.2 ns. They were not run again on the drawn core.

`make crossings` runs the supply bench through crossings/lenif_crossings.toml, which adds to the project's configuration the crossing of slow transistors with low R and C at 0 C and 1.62 V. No locked corner reaches that crossing, so the run stays outside CI. On the circuit of commit 8f2cc04, with the supply bench at its 10 ns maximum step, it gave a rate change of 0.216 % for the step from 1.62 V to 1.72 V at 100 nA (0.774 % before the dump timer's ramp was changed, doc/design_notes.rst), with one opening of `ph1` for each pulse.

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

The figures below are from the flow bench of the `.ci/run` of commit e7712a8, on the routed netlist with its extracted parasitics.

| Figure | Value |
|---|---|
| Cells after synthesis | 256, 56 of them flip-flops, 2955 um2 |
| Detailed-router violations | 0 |
| Nets with antenna violations | 0 |
| Worst setup slack, slow and fast | 8.938 ns, 9.691 ns |
| Worst hold slack, slow and fast | 0.495 ns, 0.108 ns |

The worst setup path is the synchroniser's bounded crossing. A run takes 1.6 minutes of wall time and about 2 thread minutes.

## CPU time

Each run of a bench is one ngspice thread, and the decision bench runs its two halves one after the other. The flow runs OpenROAD on two threads and is counted twice. The table gives the thread time of each bench over its corners and samples in the `signoff run` of the `.ci/run` of commit e7712a8 in a clean clone with an empty HOME, read from the first and last file times of each run's folder, with nothing else running on the eight cores. The speed of a machine is given by the function bench of commit 6d9ef9d (the landed first cut, on its schematic) at tt, run alone. It took 93.8 s on this machine just after that run and 184 s on the slowest machine met, so the budget of 200 thread minutes there is 102.0 thread minutes here.

| Bench | Runs | Thread minutes | Longest run, minutes |
|---|---|---|---|
| linearity | 3 corners and 20 mismatch samples | 56.5 | 2.7 |
| decide | 3 corners, two halves each | 45.1 | 16.8 |
| range | 3 corners at 70 C | 8.6 | 3.1 |
| phase_block, comp_block | 3 corners and 20 samples each | 7.9 | 0.3 |
| supply | 3 corners, each also with two reference steps | 7.5 | 0.9 |
| function | 3 corners | 4.1 | 1.5 |
| model | 3 corners | 3.7 | 1.4 |
| flow | once, two threads | 3.2 | 1.6 |
| startup, dump_block, ota, ota_block | 3 corners each | 3.1 | 1.0 |
| logic | once | 0.1 | 0.1 |
| Sum | | 139.8 | |

The `.ci/run` of commit 164ba9b, with the dump timer of 8f2cc04 and the supply bench at a 10 ns maximum step, took 133.7 thread minutes by the same reading (linearity 52.9, decide 40.2, supply 12.9, range 8.1, the rest 19.6) and 17.8 minutes in all, on this machine with nothing else running but the editing of documents. In the run of e7712a8 the whole `signoff run signoff/lenif.toml` took 17.4 minutes of wall time and the whole `.ci/run` 18.3 minutes. The sum misses the budget by 37 %, and the budget is listed in signoff/pending. The model, flow and logic benches add 7.0 thread minutes. The other benches, with the same circuit and figures, took 132.8 thread minutes here, against 126.7 and 161.3 in the `.ci/run` of commits 08ecf09 and eb72903, where the reference had taken 105 s and 110 s. At the reference's ratio a two-core machine of the slowest kind met would take about 137 minutes, past CI's 120, and one of this machine's speed about 70 minutes. Later `.ci/run`s of commits 51acf67 and 78dd07d, with the same values to the last digit, took 153.0 and 161.1 thread minutes (the flow counted twice) and 20.2 and 21.3 minutes.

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

Each bench's `minutes` is at least three times its longest run in the runs of e7712a8 and 51acf67, scaled to the slowest machine by the reference (184 s over 93.8 s). The supply bench's 9 minutes come from its longest run at the 10 ns maximum step, 84 s in a `signoff sim` of all its runs side by side.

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
| `make crossings` | Runs the supply bench at the slow crossing with low R and C, outside CI, into build/crossings |
| `make model` | Runs the model bench at the three corners into build/model, with spot checks at tt, and writes the fine sweep, spot checks and decision error rates into doc/model_*.csv |
| `python3 doc/plots.py RUN --name NAME --model-name NAME` | Makes the datasheet's plots in doc/ from a run's build/signoff/lenif/spec folder and the model's tables, with matplotlib (`python3 -m pip install matplotlib`) |

`.ci/run` installs the Python packages that the tests import, checks that the tools it runs are there, and runs `make test`.

## Sign-off

The project needs the `signoff` command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, which lists what is not met yet. signoff/lenif_core.toml, the drawn core, ends SIGNOFF PASS. signoff/lenif.toml ends SIGNOFF PASS too. signoff/pending lists the CPU budget of a whole run, which is missed (see CPU time) and which no sign-off check judges.
