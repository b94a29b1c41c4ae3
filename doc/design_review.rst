Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. Each finding below gives the failing case, its severity, the fix taken into the design, the test or run that covers it, and where that stands on the schematic. Figures come from ``signoff run signoff/lenif.toml`` on the schematic unless a side run is named. Side runs used ``signoff sim`` with a scratch corner or deck and are not part of CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 15 15

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Standing
   * - R1
     - A class-A OTA slews through the 0.19 V dip of every packet, and the period-averaged virtual ground falls 12 mV to 25 mV below ``vref`` at 1 uA
     - Fatal
     - Switched pfet copies of the cross mirrors boost the sourcing side during a dip, fold-node clamps stop the boost from over-delivering, and ``vint`` carries 1 pF of MIM
     - linearity bench, ``vg_error_mv``, ``dip_min_mv`` and ``dip_return_ns``; row virtual_ground
     - Met: worst -3.38 mV at ss_cold. The dip reaches -176, -183 and -169 mV and is back within 1 mV of its level 188, 244 and 143 ns after the pulse edge at tt, ss_cold and ff_hot, inside the dump
   * - R2
     - A late comparator release lets the level-triggered generator fire again at once, so packets pair and a short rate window reads 12% to 20% off
     - Fatal
     - Precharge hold-off before the request is sampled again, hysteresis of 5 mV to 6 mV, rates over at least eight whole intervals
     - linearity bench, own rows interval_spread and unpaired_trips; side run of the function bench with a 1.04 uA plateau at ss with low resistors and capacitors, 0 C and 1.62 V
     - Met: worst interval ratio 98.1% and no unpaired trip at any corner. The side run gave 2251.5 kHz at 1.04 uA with intervals of 444.0 ns to 444.3 ns and 52 trips for 52 packets
   * - R3
     - Cint and Cp give no DC path, so the operating point puts ``vint`` at a rail and an AC analysis means nothing
     - Fatal
     - The loop-gain bench closes the loop at DC through a 1 GH inductor; transients start from ``.ic`` and measure after lock
     - ota bench, ``vint_on_v`` and ``vint_off_v``; ``lock_us_*`` of every rate bench; post step test with ``vint`` out of range
     - Met: ``vint`` at 0.944, 1.034 and 0.819 V at tt, ss_cold and ff_hot. A side copy of the ota deck without the DC path printed no phase margin
   * - R4
     - A bias stuck near zero passes a settling measure that starts at the end of the ramp
     - Serious
     - Settling time is the last time outside 1%, and 1000 us below 40% of nominal
     - startup bench, row bias_startup; the planted fault no_startup
     - Met: 3.27, 5.78 and 0 us. The fault reads 1000 us at every corner and fails the row
   * - R5
     - A one-off trip shift after a supply step moves the next packet and misreads a short window
     - Serious
     - The window after the step starts four periods later, both windows span eight intervals, and the supply bench runs at a 10 ns maximum step
     - supply bench, row supply_step; own rows supply_known_vpre and supply_known_vref
     - Met: 0.16% to 0.22% over the corners. The known answers read 0.303% to 0.304% and -0.320% to -0.323%
   * - R6
     - The decision bench needs about 600 packets a corner
     - Serious
     - Two single-thread halves at once, windows of 500 ``clk`` periods, reset held only until the loop has run a few packets
     - decide bench, row decision; README CPU table
     - Met: 4 correct bits at each corner. One corner takes about 19 minutes with its two processes at once, 115 thread minutes over the three corners
   * - R7
     - The OTA current that buys Gm leaves no margin in the 12 uA supply row
     - Serious
     - Bias cut to two 0.2 uA branches, OTA quiescent current near 7.3 uA
     - function bench, row supply_current
     - Met: 11.00 uA at tt
   * - R8
     - Phase margin measured with Cp on the virtual ground only misses the state between packets
     - Minor
     - The loop-gain bench prints ``pm_deg`` with Cp on and off
     - ota bench, row ota_phase_margin
     - Met: worst 56.7 degrees, Cp off at ff_hot; 69.2, 71.2 and 67.9 degrees with Cp on
   * - R9
     - A worst figure taken as the signed maximum hides a large negative error
     - Minor
     - Worst figures are taken by magnitude and keep their sign
     - tests of lenif.measure and lenif.post
     - Tested
   * - R10
     - A negative error passes an upper-limit row
     - Fatal
     - Upper-limit rows read magnitudes, and signed values print under their own names
     - tests of lenif.post with negative worst errors; every rate bench prints both names
     - Tested. The model bench prints ``agreement_pct`` as a magnitude and ``agreement_signed_pct`` with its sign
   * - R11
     - A start-up that relies on a fast supply edge settles on the 10 us ramp only
     - Serious
     - ``startup.settle_us`` is the larger of the two ramps, and is missing when either is
     - startup bench; test of the post step with one ramp missing; the planted fault
     - Met. At ff_hot the faulted bias starts from leakage on the 1 ms ramp, so the fault is caught there by the 10 us ramp alone
   * - R12
     - A comparator fast enough for 80 ns needs 1.84 uA
     - Serious
     - The release only has to end before the hold-off, so about 150 ns at 1.0 uA serves
     - comp_block, ``release_delay_ns``; function and linearity benches, trips against packets
     - Met: release 87 ns at 0.75 uA at tt with the steered-current comparator
   * - R13
     - A boost through the NMOS input pair collapses its tail at ss_cold
     - Serious
     - The boost acts on the cross mirrors only
     - ota_block, ``tail_v``; own row ota_large_signal
     - Met: Gm_eff over Gm 0.79 to 1.21 against 0.7 to 1.9
   * - R14
     - Mismatch, linearity and decision runs exceed 240 CPU minutes
     - Serious
     - Each plateau runs as its own transient with a maximum step scaled to its period, and the README keeps a CPU table
     - README CPU table, times of a whole ``signoff run``
     - A whole ``.ci/run`` used 196.2 CPU minutes, within 240. The ``signoff run`` took 31.8 minutes on eight cores, about two minutes over the 30 minutes that CI aims at, with the decision bench's corners at about 19 minutes each
   * - R15
     - Timer floors at ff_hot stretch the busy time at ss_cold
     - Moderate
     - The 100 ns hold-off floor applies at ss_cold only
     - phase_block; own rows phase_holdoff and phase_busy
     - Met: hold-off 139.8 ns and busy time 437.0 ns at ss_cold
   * - R16
     - A hold-off as long as the ff_hot release stretches the ss_cold busy time past budget
     - Serious
     - The release rule is the one floor, and the hold-off is timed like the dump
     - phase_block, ``busy_ns``; linearity bench, trips against packets at every plateau
     - Met: busy time 437.0 ns at ss_cold, comparator release 87 ns to 89 ns against a hold-off of 80 ns to 140 ns after the dump
   * - R17
     - An R C timer at 2 MHz draws about 1.7 uA
     - Serious
     - A bias finger charges a MIM ramp against a drop across a resistor matched to the bias resistor, so the time scales as R C
     - phase_block, ``idd_2mhz_ua`` and ``dump_ns``; dump_block, own row dump_settling
     - Met: 1.21 uA for the whole generator at tt; a dump 20% longer moves the packet by at most 0.069%
   * - R18
     - Hysteresis above 6 mV leaves too little overdrive to release at 1.04 uA at ss_cold
     - Moderate
     - Hysteresis of 5 mV to 6 mV from a steered current, release stated at 5 mV of overdrive
     - comp_block, own rows comparator_hysteresis and comparator_hysteresis_mismatch
     - Met: 5.53 to 5.64 mV over the corners and 5.39 to 5.88 mV over 20 mismatch samples
   * - R19
     - The rate saturates near 1.3 uA at ss_cold, not 1.6 uA
     - Minor
     - Saturation is stated as Q over the busy time
     - side run of the function bench with a 1.04 uA plateau at ss_cold
     - 1769.9 kHz at 1.04 uA at ss_cold with intervals of 564.8 ns to 565.2 ns against a busy time of 437 ns
   * - R20
     - Cint's units of 31 um by 32 um pass the 30 um side that the kit's Magic procedure allows, so they would be drawn 9.3% short and refused by LVS
     - Serious
     - Cint is eight units of the packet capacitor's 22.4 um square, 8.14 pF at tt, in the schematic and the layout
     - ``signoff run signoff/lenif_core.toml``, LVS of lenif_cint and its row cint_ratio
     - Met: LVS matches, extracted Cint over eight kit units reads 1.046, 1.041 and 1.052 at tt, ss_cold and ff_hot
   * - R21
     - The OTA schematic had no wire loads on its inner nodes, and 5 fF on each of ``dx``, ``dy``, ``fx`` and ``fy`` took the packet change for a longer dump past 0.1% at ff_hot
     - Serious
     - 10 fF on ``dx``, ``dy``, ``fx`` and ``fy`` and 3 fF on ``xd``, ``nx`` and ``ny`` in the schematic, with the margins restored under them by a lighter output mirror, longer fold clamps, narrower boost switches and four more tail units. Cint's load is 21 um square, so that with the units' bottom plates ``vint`` keeps about 1 pF
     - ota bench, row ota_phase_margin; dump_block, own row dump_settling; side runs of both on the extracted leaves
     - See the results table of the datasheet for the figures of the signed-off run
   * - R22
     - A planted model fault in a drawn leaf changes nothing that kind models simulates once the leaf has its layout
     - Serious
     - The circuit fault that moves a figure of the model is planted in an undrawn leaf
     - The [[fault]] long_bias_resistor (tests/faults/long_bias_resistor.patch), caught in ``signoff run``
     - Met: in the ``.ci/run`` of commit e7712a8, ota_gm read 55.2 uS to 82.7 uS over the corners, two of three below 78 uS. In side runs of a patched copy ota_gm read 67.1 uS at tt, and the model bench read Gm 67.1 uS at tt and agreed with the transistors within 0.29%
   * - R23
     - A dummy whose gate, drain and source are not one net stays in the sign-off LVS as an extra device
     - Serious
     - Every dummy has its pins on one net: the OTA's input-row dummies and the comparator pair's on ``vss`` on diffusions of their own, the OTA's mirror-row dummies on ``vdd``. The packet leaf's cancelling devices are real devices with their gate on the opposite phase and stay in LVS
     - LVS of every drawn leaf in ``signoff run signoff/lenif_core.toml``
     - Met: every drawn leaf matches
   * - R24
     - A kind analog configuration for each leaf cannot run a block bench whose other leaves are not listed, nor include the locked limits
     - Serious
     - One configuration of kind analog, signoff/lenif_core.toml, lists the drawn leaves with its own corners and one row on each leaf from a short deck that includes any undrawn leaf it needs
     - ``signoff run signoff/lenif_core.toml`` in CI, with the planted layout fault cint_unit_open
     - Met: DRC zero, LVS matched, every row met, the fault caught by LVS
   * - R25
     - A whole ``.ci/run`` on a slower machine of this kind took 65 minutes and failed, because the decision bench passed its 40-minute limit at every corner
     - Fatal
     - The decision bench's halves run one after the other with ngspice's usual transient tolerance (ngspice cuts it to 1 in a deck with XSPICE devices), reltol 1e-4, a sine clock and a longer maximum step at 10 nA. Rate plateaus stop at lock and the intervals that their rates need, and each bench's ``minutes`` is three times its measured time
     - The CPU table of the README, from a whole ``.ci/run``
     - See the CPU table of the README
   * - R26
     - ``fire`` rose over about 100 ns and dipped at mid-rail as the phase generator's input gate switched, so it crossed ``vdd``/2 twice at each trip in 7 of 20 mismatch samples at one plateau or more
     - Serious
     - The comparator's second stage drives a current-limited inverter and a Schmitt trigger of long devices, whose driver gives ``fire`` an edge of about 0.5 ns, and the hysteresis current is steered by the decided state, not by ``fire``
     - comp_block, own rows comparator_edge and comparator_edge_mismatch; linearity bench, own rows fire_single_edge and fire_single_edge_mismatch over every plateau and 20 samples
     - See the results table of the datasheet for the figures of the signed-off run
   * - R27
     - The request reached the run latch as a runt because it emptied ``spent`` and reset the hold-off before ``run`` flipped, so each packet waited a whole hold-off and the intervals alternated
     - Serious
     - ``ph1`` opens from ``run_b`` itself, so everything that clears the request follows the latch's own transition
     - phase_block, own rows phase_trip_to_dump at every corner and phase_trip_to_dump_mismatch over 20 samples at tt, one request rising over 100 ns
     - See the results table of the datasheet for the figures of the signed-off run
   * - R28
     - A very good virtual ground figure of 0.05 mV was read by ``signoff sim`` as lacking its unit's prefix
     - Minor
     - The linearity bench lists ``vg_error_mv`` in ``as_printed``
     - ``signoff sim signoff/lenif.toml linearity --corner tt``
     - Met: the row reads 0.050 mV at tt and is judged
   * - R29
     - A whole ``.ci/run`` of the drawn core took 114 minutes of CI's 120 and 586 thread minutes on a slow machine of this kind. Magic writes one MOS instance a finger and each kit instance adds about five inner nodes, so the drawn OTA's 182 instances against its schematic's 30 took the whole circuit to 333 instances and 1825 equations, and the decision jobs started 11 minutes into the run behind the 20 mismatch samples
     - Fatal
     - The decision row stands first in the locked limits. The drawn leaves are simulated from sign-off's extraction with parallel fingers merged (``m`` and ``mult`` both equal to the finger count, junction areas summed net by net, every capacitor kept). The supply bench and the 100 nA plateaus run at a 100 ns maximum step. A whole ``signoff run`` must stay within 200 thread minutes on a machine where the function bench of the first cut at tt takes 184 s, scaled by that reference on any other machine
     - ``make merged``, which fails unless every net's capacitance and every device group's width, junction area and perimeter equal the extraction's, and its tests in tests/test_merge.py; the CPU table of the README, from a whole ``.ci/run``
     - Not met: 139.8 thread minutes in the run named in the README's CPU time against 102.0 on that machine, with eight runs at once, of which the model, flow and logic benches take 7.0. The decision row runs first, and the merged leaves and the longer steps are in. signoff/pending lists it as cpu_budget
   * - R30
     - Every bench feeds ``iin`` from an ideal current with a 10 V output coefficient and 0.5 pF, and the loop leans on that capacitance. With 0.1 pF the phase margin with Cp off falls to 53.2 degrees at ff_hot and the virtual ground error rises to 7.39 mV at ss_cold. The same source drives ``iin`` to 10.7 V at power-up
     - Serious
     - The capacitance that the loop needs goes into the IP, drawn, and every bench's source becomes a small copy device of at most 50 fF with compliance that stops at its supply
     - ota and linearity rows at three corners with that source, and a short bench at the largest source capacitance that the datasheet states
     - Open: not built yet
   * - R31
     - dump_block's dump is a constant chosen by ``vdd`` (248.6, 194.5 or 147.2 ns) at a fixed 500 ns period, not the phase generator's timer, so dump_settling tests the timer's dump only at the three corners and never under mismatch or another R and C
     - Moderate
     - The bench takes its dump and its packet rate from lenif_phase itself
     - dump_settling at three corners
     - Open: not built yet
   * - R32
     - The decision row passes a stopped oscillator on both falling bits, and one whose rate does not follow its input gets each rising bit from count quantisation about one time in four. A wrong gain or paired packets that still move the right way pass too
     - Serious
     - Own rows on the counts: up over ref near 1.04 and down over up near 0.96, within what count quantisation allows at about 100 counts
     - Those rows at three corners, with the planted faults still caught
     - Open: not built yet
   * - R33
     - Magic gave the second terminal of the OTA's input-row end dummy, whose pins were all on ``tail``, the whole ``tail`` diffusion (as = 82.94 um2, ps = 610.9 um), about 0.13 pF on ``tail`` that is not drawn. A probe with that area on ``tail`` once more read the virtual ground at 5.21 mV and dump settling at 0.108% at ss_cold
     - Serious
     - The input row's end dummies stand on diffusions of their own, with every pin on ``vss``, as the comparator pair's do
     - LVS of lenif_ota in ``signoff run signoff/lenif_core.toml``; dump_settling, virtual_ground and ota_phase_margin at three corners
     - Met: LVS matches, and the junction on ``tail`` is the 77.14 um2 drawn against 161.53 um2 before. The virtual ground at ss_cold reads 4.61 mV against 4.93 mV, and dump settling 0.057 % against 0.084 %
   * - R34
     - The README showed a placeholder where the drawn core's DRC, LVS and row figures belong, and said that each mirror ratio's centroid sits at the row centre while layout/lenif_ota.tcl centres each ratio on itself. signoff/pending did not list the CI time
     - Minor
     - The core's table filled from its run, the sentence matched to the script, and the CPU budget listed in signoff/pending under a key with no colon while it is not met
     - Read of the README against layout/lenif_ota.tcl and the core's run
     - Met: the README's layout section gives the core's figures from ``signoff run signoff/lenif_core.toml``, and the mirror row is described in the order that the script draws
   * - R35
     - At 0 C and at low R and C the dump ended unsettled, and the supply step reached 1.17%
     - Serious
     - Ramp mostly gate oxide, shorter hold-off, ``limit`` held
     - Supply rows at 0 C
     - Met
   * - R36
     - The datasheet gave supply_step and bias_startup without the step's direction or the start-up ramps
     - Minor
     - Both conditions stated in their rows
     - Read of the datasheet
     - Met
