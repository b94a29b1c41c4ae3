Design notes
============

Each entry is a failure met while designing a block, with its cause and the fix that was kept.

Figures come from the block bench of the block concerned, or from the function bench, run by ``signoff sim`` on the schematic at the named corner, except where an entry names a side run.

Bias
----

Start-up leak at fast and hot corners
   In side runs of the bias netlist with plain ngspice at the kit's process corners, the start-up leak stack of two pfet_01v8 devices (W = 0.5 um, L = 8 um), gated by ``vth``, carried 110 nA at ff, 70 C and 1.98 V, because ``vth`` falls to 0.8 V there. The 100 nA sense device lost to it, and the kick device stayed half on. A third leak device and a 200 nA sense fixed it, and the leak is now 78 nA at that corner and 1.4 nA at tt.

No model at the slow corner for a long narrow pfet
   In the same side runs, a pfet_01v8 of W = 0.42 um and L = 20 um stopped ngspice at ss with "Pclm is not positive" in its model bin. The leak stack uses W = 0.5 um and L = 8 um devices instead.

Integrator
----------

No headroom for a PMOS input pair
   At 0.9 uA and 0.65 V of input, a pfet_01v8 pair needs 0.77 V to 0.9 V of gate-source voltage, which puts its tail at 1.49 V at tt and about 1.56 V at ss_cold against 1.62 V of supply. Its gm/Id also peaks near 20 /V. The pair is NMOS (about 26 /V), and its tail sits at 0.10 V during the dip at ss_cold.

Mirror outputs at their saturation edge
   The first cascode bias left the NMOS mirror outputs at 0.10 V with 0.075 V of saturation voltage. A longer bias stack (L = 8 um over 16 um) and wider cascodes (W = 8 um) give 0.15 V.

Inductor-closed loop stalls a transient
   The 1 GH inductor that closes the block bench's loop at DC stopped the transient with "timestep too small" in its first steps. The bench alters it to 1 kH for the transient only, which moves the 1 uA that it carries by under 1 pA.

Shared bias in an open-loop copy
   An open-loop copy of the OTA that shared bias and ``vref`` with the closed loop stopped the transient at the dump edge. It now has its own reference diodes and sources.

Resistive class-AB drive
   A 100 kOhm res_high_po drive of the cross mirrors raised Gm to 114.7 uS at the same current, but the phase margin fell to 39 degrees with Cp off, and the charge returned in a dip fell to 0.63 of Gm, because the R C at the mirror gates (about 15 ns) is slow against the dip. It was dropped.

Input pair capacitance on the virtual ground
   An input pair of W = 160 um and L = 1 um put about 1 pF of gate capacitance on ``iin`` and left 51.7 degrees of phase margin with Cp off. W = 80 um and L = 0.5 um gives 58 degrees, at the cost of a larger dip.

Class-A compression
   The class-A output returned only 0.55 to 0.64 of Gm times the dip's area during a packet, and the period-averaged virtual ground sat at -7.8 mV at 1 uA at tt in the function bench. Two pfet copies of the cross mirrors, each switched in by the far folding node once that node collapses, now add sourcing current during a dip. The ratio became 1.05, 1.01 and 1.19 at tt, ss_cold and ff_hot, and the error at 1 uA +1.18, +0.16 and +3.08 mV, at no quiescent cost at tt.

Boost copies at the mirror length
   Boost copies of L = 1 um, the cross mirrors' own length, took 5 degrees of phase margin with Cp off through their gate load. Copies of L = 0.15 um cost under 0.4 degrees. A short copy of a long diode is no matched mirror, so the boost strength varies somewhat between corners.

Late boost switch
   A boost switch of W = 1 um and L = 0.5 um opened late at ss_cold, because the folding node takes about 50 ns to fall the 0.8 V that a slow pfet needs, and the error at 1 uA stayed at -4.55 mV. A switch of W = 2 um and L = 0.15 um opens earlier. A W = 4 um switch leaked at ff_hot and cost lock at ss_cold, so it was not kept.

Block bench stall at the slow corner
   With the real bias and the boost, the block bench's transient stopped at ss_cold with "timestep too small" at reltol 1e-5. The transient of that bench runs at reltol 1e-4.

Margins lost to inner wire loads
   With estimated wire loads of 10 fF on ``dx``, ``dy``, ``fx`` and ``fy`` and 3 fF on ``xd``, ``nx`` and ``ny``, the phase margin with Cp off fell to 56.1, 57.0 and 55.1 degrees at tt, ss_cold and ff_hot, and the packet moved by 0.173% at ff_hot for a dump 20% longer. The output mirror M7 (W = 8 um, L = 2 um) put about 165 fF of gate on ``xd``, the largest single load in the loop. At W = 2 um and L = 0.5 um, with fold clamps of L = 1 um, boost switches of W = 1.5 um and four more tail units, the margin with Cp off is 62.6, 63.3 and 61.8 degrees and the packet change is +0.003%, -0.051% and +0.030%. The supply current at 1 uA rose by 0.30 uA at tt.

Light cross mirrors
   Cross mirrors of L = 0.5 um at the same W/L raised the margin with Cp off to 61.1 degrees at ff_hot, but Gm fell to 78.5 uS at ss_cold and the packet moved by -0.115% there. They were not kept.

Dump residual of the loop's own ringing
   The packet change for a longer dump is the tail of the overshoot after the dip, negative at ss_cold and positive at ff_hot. Holding ``vcn`` and ``vcp`` stiff changed it by under 0.01%, so it is not the cascode bias. The clamp length, boost width, switch width and M7 length move every corner the same way. M7 at L = 1 um and W = 4 um gave +0.091% at ff_hot, a clamp of L = 2 um gave +0.122% at tt, cascodes of W = 16 um took the margin to 54.1 degrees at ff_hot, and 96 tail units cost 0.63 uA at tt.

Block bench stall with end dummies
   With the end dummies of the input and mirror rows in, the block bench's transient stopped at tt with "timestep too small" at the dump's falling edge. Raising reltol or the maximum step, or Gear integration, did not clear it. The transient runs with abstol 1e-13, and the ss_cold and ff_hot figures are unchanged to five digits.

Comparator
----------

Load ratio set by width
   A cross-coupled load of W = 1.08 um against a diode load of W = 1 um gave an effective ratio of only 1.011, because of the narrow-width effect, and 0.17 mV of hysteresis. The loads are now built from equal 0.5 um fingers, six cross-coupled against five diodes.

Erratic 0.42 um fingers
   Load fingers of 0.42 um gave erratic trip points, and one ratio held its state over a band wider than 40 mV. Fingers of 0.5 um behave monotonically.

Slow release with long loads
   With loads of L = 0.5 um the release delay was 280 ns to 300 ns. Inside the hysteresis band the high latch node sits near ``vdd`` and must creep down about 0.5 V on the overdrive current alone. A shorter input pair (L = 0.25 um) and loads of L = 0.4 um keep that swing small. Loads shorter than 0.4 um make the hysteresis fall with temperature (7.1, 5.7 and 4.3 mV at 0, 27 and 70 C for L = 0.22 um).

Hysteresis spread under mismatch
   With a cross-coupled load of six fingers against five diodes the latch set the hysteresis, so it followed the threshold match of small load devices. Twenty mismatch samples of the comparator block bench at tt spread from 0.13 mV to 16.7 mV, and some samples latched outright. The load now has four cross-coupled fingers against six diodes, a gain of about 3 that never latches, so load mismatch only moves the trip midpoint. A 23 nA current, steered by the comparator's decision and ``second`` into one drain node or the other, sets the hysteresis against the pair's gm. It comes from one nfet of W = 2 um and L = 8 um gated by ``vbn``. Against the bias cell's L = 2 um devices its current falls with temperature, which cancels the rise of the pair's gm. A first hold device matched to the bias read 6.5, 7.3 and 8.5 mV at ss_cold, tt and ff_hot. Now the hysteresis is 5.53, 5.57 and 5.64 mV, and 5.39 mV to 5.88 mV over twenty mismatch samples at tt. The input pair's offset (sigma 7.8 mV) is now the larger spread. The release delay at 5 mV of overdrive fell from 165 ns to 87 ns at tt, and the comparator draws 0.75 uA.

Double crossing of fire under mismatch
   In five of twenty mismatch samples of the linearity bench at tt, every trip at one plateau crossed ``vdd``/2 twice, 1 ns to 2 ns apart, while the packet started once. At the trip ``fire`` rises slowly, about 120 ns from 0 V to 1.6 V, and hovers near mid-rail. The phase generator's input gate switches near 0.88 V, and its run loop pulls ``set_b`` down and back within 1.5 ns. That edge couples back through the gate's capacitance and lifts ``fire`` by 16 mV across ``vdd``/2, and ``fire`` then sags back and crosses again. In a side copy, a Schmitt output stage removed it at tt and ss_cold but not at ff_hot, on a comparator bench loaded by the real phase generator, and slowed the release to 116 ns at ff_hot. That copy was not kept.
   The output stage now has three parts. The inverter on ``second`` draws its pull-up through a 0.5 uA limit, mirrored from a local pfet bias of one 50 nA unit from ``vbn``, so it switches near an nfet threshold of ``second`` (about 0.65 V against 0.88 V before) and its crossbar is bounded while ``second`` slews. Its output ``decided`` drives a Schmitt trigger whose input and feedback devices are long (L = 1 um and 2 um) to bound their crossbar on the limited rise, and an inverter drives ``fire``. The phase generator's kickback reaches only that driver. At 5 mV of overdrive the slower 10% to 90% edge of ``fire`` is 0.47, 0.56 and 0.44 ns at tt, ss_cold and ff_hot, against 11 ns to 24 ns before, the release delay is 82.3, 83.1 and 82.3 ns (87.3, 85.1 and 89.4 ns before), and the hysteresis is 5.70, 5.56 and 5.75 mV. Over twenty mismatch samples at each of the three corners the hysteresis spans 5.14 mV to 5.92 mV and the edge stays under 0.63 ns. The static current rose from 0.75 uA to 0.81 uA at tt. In side runs of the whole circuit at 1 uA with the comparator on its own supply, its current fell from 3.53 uA to 1.36 uA at ff_hot. The linearity bench at tt, ss_cold and ff_hot, and its first six mismatch samples at tt, give exactly one rising crossing of ``fire`` for each pulse at every plateau.

Fast output edge into the first stage
   With the Schmitt stage in place but ``Msteer_th`` still gated by ``fire``, the slow triangle of the comparator block bench gave four edges at tt and ss_cold. The sub-nanosecond edge of ``fire`` coupled through that device's gate-drain capacitance into ``drain_th`` by about 10 mV against the steering, and the first stage turned back while ``second`` hovered at the decision threshold. ``Msteer_th`` is now gated by ``decided``, ahead of the Schmitt trigger, whose edges are as slow as the old output's.

Load on second
   A Schmitt trigger on ``second`` itself, or an inverter of L = 1 um on it, loaded the slew-limited node and raised the release delay to 212 ns and 153 ns at tt. The devices added on ``second`` are of minimum size.

Side decks without the kit's compatibility mode
   Plain ngspice without ``set ngbehavior=hsa`` read 5.19 mV of hysteresis where ``signoff sim`` read 6.00 mV. Tuning decks run through ``signoff sim``.

Phase generator
---------------

Gap collapse
   With the bias tail under the switching nfet of a gap stage, the tail's drain sat at 0 V. When the switch turned on it took charge from the output at once and tripped the next stage, leaving a 1.7 ns gap. The tail now sits between the output and the switching nfet.

Gap stretched by a long-channel load
   A second stage of L = 4 um loaded the bias-limited node and gave an 80 ns gap. At L = 0.5 um the gap is about 31 ns, and the supply current fell by 0.24 uA.

Resistor self-capacitance in the dump timer
   res_high_po of W = 0.35 um carries about 0.14 fF per um of its own capacitance to the substrate, against about 0.97 kOhm per um. A line of several MOhm therefore holds 0.3 pF to 1 pF of its own, whose charge costs C V f on every packet. A 2.8 MOhm line cost about 0.7 uA at 2 MHz, so the timer does not fit its 0.2 uA budget as drawn.
   The dump is now timed by one 50 nA bias finger charging a ramp of MIM and gate oxide (see "Dump that ends early at low R and C") against a static ``limit`` made by 100 nA through a res_high_po line matched to the bias resistor, so the time goes as R C and the line no longer swings.

Timer comparator rearm fight
   After a trip the first stage of the timer comparator stayed high while the rearm device pulled the gain stage up, and the two fought for tens of nanoseconds (0.69 uA in that group). An nfet gated by ``ph1`` now clears the first-stage output when ``ph1`` closes, and the group draws 0.16 uA.

Crossbar current behind slow edges
   The slow fall of the timer comparator output and of the gap nodes drove ordinary inverters, which drew crossbar current. Each is now a NOR with ``ph1`` or ``open_b``, with a 50 nA leg on the slow side.

Hold-off spread at the slow corner
   The hold-off tripped an nfet threshold from a PTAT current, so it spread 3.2 times over the corners (198 ns at ss_cold, 62 ns at ff_hot). At ss_cold the busy time was 516 ns against 440 ns, and at ff_hot the comparator's release could end after the hold-off. The hold-off now runs a second 50 nA ramp from the closing of ``ph1`` against the same ``limit`` as the dump, with the timer comparator's tail switched between the two pairs. It spreads like the dump (1.30 and 0.75 times tt), the busy time at ss_cold is 437 ns, and the release ends 6 ns before the hold-off at ff_hot.

Bistable idle run latch
   While idle, both inputs of the run latch are inactive, so it had two stable states. At ss_cold and a 20 ns maximum step, ``run`` sometimes flipped with ``fire`` low, and the 1 uA intervals alternated between 573 ns and 594 ns. Adding ``ph1_b`` to the latch's holding gate did not make the idle state unique, because ``ph1_b`` follows ``run`` through the loop (``run``, ``open1``, ``late1``, ``ph1_b``, ``run_b``). With the faster comparator it came back: at ss_cold four of 33 intervals at 1 uA formed 565 ns and 613 ns pairs, each started in one 1 ns step while ``fire`` sat at 0 V. At half the maximum step no pair formed, so the solver found the second state that the circuit allowed. A node ``spent``, held on a 2 um by 2 um MIM capacitor, is charged at the trip by ``done_b`` and emptied only by a request. While it is high it forces ``run_b`` high through a fourth input of the ``run_b`` NAND, so between packets the loop has one state. The generator draws 1.21 uA at 2 MHz at tt, 0.08 uA more than before. At ff_hot the whole oscillator's supply current at 1 uA rose by 0.86 uA. Side runs at that corner with the generator on its own supply read 2.80 uA at 2.2 MHz behind the slow comparator edge, where every request was lost once in the hand-off described below, and 2.11 uA behind the buffered edge.

Request withdrawn before the latch held it
   In one of twenty samples of a second mismatch draw of the linearity bench at tt, every packet at 1 uA started 145 ns after its trip instead of 23 ns. ``set_b`` fell only to 1.04 V and was back at ``vdd`` within 5 ns. ``run`` rose and pulled ``ph1`` down, and ``ph1_b`` then did two things at once. It enabled the ``run_b`` NAND, whose fourth input it was, and it cleared ``ready`` and so withdrew ``set_b``, one gate against a four-high stack. ``spent`` had been emptied and the hold-off ramp reset, but ``run`` fell back, so the hold-off ran again before the packet. Side runs at nominal devices lost every request this way, at 100 nA at tt with a 2 ns maximum step, and at 1 uA at ff_hot (101 ns from trip to dump). ``ph1_b`` is no longer an input of the ``run_b`` NAND, which the charged ``spent`` node already holds high between packets, and ``ph1`` now opens from ``run_b`` through a NAND with ``ph2_b`` instead of from ``run``. Everything that clears the request therefore follows ``run_b``, which falls only once ``run`` is high and ``spent`` is empty. The phase block bench now sends its second single request with a 100 ns rise. The old generator read 128, 33 and 96 ns from that request to ``ph2`` at tt, ss_cold and ff_hot, and the new one 25.8, 32.7 and 21.8 ns, of which the first gap is 18.6, 23.8 and 14.3 ns. Over twenty mismatch samples at tt it reads 25.0 ns to 29.3 ns.

Gap tails that do not shorten the gap
   Four, six, ten and sixteen tail fingers gave gaps of 29.9, 27.4, 25.7 and 24.9 ns at tt, because the drain capacitance of the L = 2 um tail grows with its current. A small cascode (W = 0.42 um, L = 0.15 um, gate at ``vdd``) keeps that drain off the gap node and gives 18.7 ns with ten fingers. A shorter first gap does not shorten the busy time, because the dump timer starts when ``ph1`` opens.

Hold ramp behind a series switch
   The first hold ramp charged through a series switch whose drain sat at ``vdd`` while open and dumped its charge onto the ramp when it closed. The new ramp is reset by a shunt switch to ``vss``.

Bias kick from the gap tails
   The switched sources of the gap tails kick ``vbn`` by 16 mV to 20 mV peak to peak at ff_hot in the phase block bench. ``vbn`` also biases the OTA and the comparator. The gap tails and the 50 nA legs are now gated by ``bias_gap``, the generator's own nfet diode of one bias unit, fed by one 50 nA finger from ``vbp``. The kicks land on that node, and only that finger's drain capacitance joins it to the shared bias. The phase block bench reads 1.3, 0.9 and 3.0 mV peak to peak on ``vbn`` at tt, ss_cold and ff_hot during 2 MHz requests, against 15.8, 12.5 and 19.0 mV. The branch adds 0.045 uA, and the generator draws 1.25 uA at 2 MHz at tt. A diode and finger of half the width for 25 nA saved no current and, through the narrow-width effect, raised the tail current, so the gaps fell to 10.3 ns at ff_hot. It was not kept.

Dump length moves the rate
   At tt, a dump 4% longer (187 ns to 194.5 ns) moved the 1 uA rate by -0.94% in one pair of function bench runs. Around a packet at 1 uA the virtual ground dipped to -175 mV, overshot to +80 mV at 95 ns and was still moving 0.6 mV/ns when the dump ended. In the dip the fold node ``fx`` lost its current once its cascode cut off and fell from 1.56 V to 0.47 V. When the error reversed it had to climb back on the small difference current, and until it did the boost switch stayed on and over-delivered. The same then happened at ``fy``, so the loop rang. Removing the boost switches in a side copy cut the overshoot to 18.7 mV but left a slewing loop, -0.78% for a dump 20% longer. Two diode-connected pfet clamps (W = 0.42 um, L = 0.5 um) from ``vdd`` to ``fx`` and ``fy`` are off at rest and stop each fold node near 0.8 V in a dip. In the dump block bench a dump 20% longer now moves the packet charge by +0.003%, -0.065% and +0.068% at tt, ss_cold and ff_hot, against +1.72%, +0.52% and +0.80% before. Shorter clamps (L = 0.15 um) held the fold node near 1.1 V, nearly disabled the boost and left -0.19% at tt. Longer ones (L = 0.7 um) left 0.093% at ff_hot.

Packet charge short of its drawn value
   Before the fold clamps the dump ended 8.7 mV short of its settled level at tt, so each packet took 498 fC instead of the 507 fC of a settled dump. With the clamps the rate at tt fell by 2.4% at both 100 nA and 1 uA.

Dump that ends early at low R and C
   The supply step read 1.166% at ff, 0 C, 1.98 V to 1.88 V, 0.585% at ff and 0.405% at tt, 0 C, 1.62 V to 1.72 V, and 0.774% at ss with low R and C, 0 C, 1.62 V to 1.72 V, against 0.3%. The dump timer then charged a 4.1 um MIM unit, so its time went as R C in full (``ph2`` high for 143.8 ns at the slow crossing against 249.1 ns at ss_cold in the phase block bench), while the loop's time constant also holds capacitance that is not MIM: the source, wiring and device capacitance on ``iin`` and ``vint``, and the small unit's width offset stretches the MIM corner further. At low R and C and at 0 C ``iin`` was still 4 mV to 19 mV from its settled level when the dump ended, and that residual moved with the supply. Three attempts, read with the supply bench at the failing cases and the phase block bench at the three corners:

   1. A 4.7 um MIM unit, in a side run of a copy, took the two ff, 0 C steps to -0.04% and +0.14% and the slow crossing to +0.29%, but at the same hold-off it would have taken the busy time at ss_cold to about 510 ns against 440 ns.
   2. A 2.9 um MIM unit beside a 1.7 um square pfet_01v8 held in inversion (gate on ``ramp``, the rest on ``vdd``), with the hold-off capacitor at 2.0 um and a 6 um MIM unit on ``limit``: 0.255% and -0.165% at ff, 0 C, 0.272% at tt, 0 C, 1.62 V, and 0.542% at the slow crossing, whose dump (168 ns from ``ph2``) was still too short.
   3. A 2.0 um MIM unit beside a 2.2 um square pfet_01v8, the hold-off capacitor at 1.9 um: 0.117% and -0.129% at ff, 0 C, 0.148% at tt, 0 C, 1.62 V, and 0.217% at the slow crossing. This is kept. The dump from ``ph2`` is 238.4, 275.2 and 201.7 ns at tt, ss_cold and ff_hot and 192.2 ns at the slow crossing, and the busy time at ss_cold is 426.0 ns with a hold-off of 104.6 ns.

   The gate-oxide share does not follow the MIM corner, so the dump now spreads about as the loop's time constant does. Its capacitance is to ``vdd``, so a supply ramp moves the timer only while it lasts.

Dump timer tripped as ph1 opened
   At ff from 0 C to 27 C and 1.93 V or more, ``ph1`` opened at the trip, closed again after about 10 ns and opened once more a hold-off later, so ``ph2`` rose about 100 ns after ``fire`` and each packet was one hold-off late. As ``ph1`` fell, the comparator tail moved from the hold-off pair to the dump pair, and the gate capacitance of both pairs pulled ``limit``, a 1.9 MOhm node, from 0.175 V to -0.06 V while ``ramp`` was still held at 0 V, so the dump comparator tripped. ``limit`` recovers over tens of nanoseconds. Over 20 mismatch samples of the phase block bench at ff, 0 C, the trip-to-dump delay reached 601.8 ns. A 6 um MIM unit now holds ``limit``, and the same samples read 18.3 ns to 22.7 ns. The supply bench counts openings of ``ph1`` between pulses, and the old circuit gave 11 at ff, 0 C, 1.98 V.

Benches
-------

One-off trip shifts at a coarse step
   At 100 nA and a 20 ns maximum step, about one packet in twenty came 28 ns late with no later packet early, a one-off shift that moved an eight-interval rate window by 0.07%. A step of ``vref`` alone read -0.252% at tt for that reason, against a settled -0.318%. At a 10 ns step no such interval appeared, and the known answers read 0.304% and -0.320% at tt. The supply bench runs at 10 ns.

Ringing in the start-up bench
   With trapezoidal integration the unit copy's drain current alternated sign from step to step by up to 0.85% of the bias current and never died out, and a dead bias read a false 20 nA. The start-up bench integrates with Gear.

Slow trip edges at 300 pA
   At 300 pA and 70 C the comparator's output crossed ``vdd``/2 up to 21 ns after the pulse that it had started, so a count of trips between pulse edges lost one. Trips are now matched to the nearest pulse.

Dip settling read into the next packet
   The next dump begins a little before its pulse crosses ``vdd``/2, so the settled level of ``v(iin) - vref`` is read over a window that ends 5% of an interval before the next pulse.

Loop variable lost after a reset
   In the dump block bench a ``foreach`` variable read wrong after the ``reset`` that applies ``alterparam``, so both runs printed as the long dump. The runs are counted in a vector instead.

Operating-point value lost to the AC plot
   The ota bench switched the phase drives with ``alter`` from a vector of the ``op`` plot, which is out of reach once an ``ac`` plot is current. The supply value is copied into a variable right after the ``op``.

Input current that kept falling after the last step
   A B source's ``pwl()`` keeps the slope of its last segment past its last point. After the -4% ramp the decision bench's input kept falling through zero, and the last window counted 0 at 10 nA. The input now ends on a flat segment past the stop time.

Icarus behind a rejected step
   d_cosim cannot take Icarus back when ngspice rejects a time step, and logs a time reversal. In the 1 uA half of the decision bench this happens a few times a run, 50 ps to 85 ps each, when ``valid`` falls. A reversal that short moves an input edge by as much, so the bench counts and prints them and fails only on one longer than 1 ns.

Decision bench at trtol 1
   ngspice cuts trtol from 7 to 1 in any deck with XSPICE devices and says so in its log. A single adc_bridge, even on the static ``rst_n``, doubled the timepoints of a 36 us stretch of the 1 uA half (52,800 against 25,700) and cut the steps around each packet to about 10 ps. The bench sets ``xtrtol`` to 7, the value every other bench runs at, and the same stretch then took 3,294 timepoints against 3,363 without any XSPICE device. A square ``clk`` cost about 18 timepoints at each of its corners, 21% of the 10 nA half, so ``clk`` is now a sine that the input bridge squares.

Supply window that held a moved pulse
   The supply bench's window before the step ended where the stepped input crossed half its step, 0.5 us into its 1 us ramp, so a pulse that the ramp had already moved was counted as a period before the step. At ss with low R and C, 0 C and 1.62 V that read 0.027% for a change of 0.774%. The window before the step now ends where the ramp starts, and the window after it starts four periods after the ramp ends.

Late trips at a 100 ns step
   With the dump timer's new ramp the supply bench's known answer for a 1.5 mV step of ``vref`` read -0.249% at ss_cold and -0.334% at ff_hot, outside -0.27% to -0.33%. At a 100 ns maximum step a trip now and then came about 30 ns late with no later trip early, which moved an eight-interval window by up to 0.07%, and at ff_hot the window before the step still held the last interval of lock. A side run at a 10 ns step showed no late trip and read -0.317%. The bench now runs at a 10 ns maximum step with the step at 70 us, about 30% more time a run.

Slow settling inside the lock tolerance
   After the step to 1 uA the intervals lengthen from 515.6 ns to 518.3 ns over about ten packets, which is inside the 2% lock tolerance. A rate window that started at lock read 0.07% high over 16 intervals, and the 77-packet plateau diluted it to about 0.02%. Rate windows now start no earlier than 5 us into a plateau, so a 13 us plateau reads within 0.01% of the long one.

Model
-----

Figures in this section come from ``signoff sim`` of the model bench at the named corner, with the drawn leaves extracted and the others on their schematics.

Comparator delay ramp that missed the threshold
   The first timing deck of the model bench ramped ``vint`` from 0.95 V to 0.85 V, around the 0.914 V of ``vth`` at tt. ``vth`` reads 1.004 V at ss_cold and 0.789 V at ff_hot, so the ramp never crossed it there and the bench found no trip. The ramp now runs from 1.1 V to 0.7 V at the 1 uA slope of 8.14 pF, 3.2 us, and the bench fails unless it sees exactly one trip and one crossing of ``vth``.

Noise band that had not converged
   Integrated from 1 Hz to 10 GHz, the noise on Cp at the end of the dump still held 1.6% of its power in the top decade, because the dump switch's pole lies near 1 GHz. Every noise run now reaches 100 GHz, and the estimate fails when more than 1% of a used integral's power lies in its top decade. The precharge run, which only serves as a comparison with kT/C, still holds about 1% there.

Switch noise below kT/C
   A res_high_po resistor with 1 pF gave exactly kT/C in ``.noise``, and the kit's resistor reads 4kTR to four digits. The precharge switch (W = 1 um, L = 0.15 um) with the same 1 pF gave 0.73 to 0.91 of kT/C over the corners, because the kit's MOS model gives less channel noise at zero drain voltage than equilibrium allows. The precharge term of the packet noise is therefore kT/C on the drawn 1 pF, and the model bench prints the kit's figure beside it.

Comparator noise held near its trip
   The comparator's input-referred noise depends on how far above its trip ``vint`` is held, 606, 584, 545 and 430 uV at 0.5, 1, 2 and 4 mV at tt with an earlier, coarser search for the trip, because the steering feedback that gives the hysteresis raises the first stage's gain near the trip (to about 13 near 3 MHz). The estimate holds ``vint`` 1 mV above the falling trip, found by a DC sweep in 0.25 mV steps, and integrates over the first stage's whole band. The later stages filter more than the first stage's band, so the figure (596 uV at tt) is an upper bound of the trip noise.

Saturation inside the fine sweep
   The fine sweep runs to 1.6 uA, past the busy-time limit of 1.38 uA at ss_cold, and its worst residual first read -18.3% there. The residual is reported over 1 nA to 1 uA, where the line is fitted, and the input at which the model's rate reaches 1 / t_busy is printed on its own (1.57 uA at tt, 1.38 uA at ss_cold and 1.84 uA at ff_hot).

Counter
-------

Unknown test that reported a known value as unknown
   Icarus 13 sometimes returned 1 from ``$isunknown({count, rise, valid})`` with every bit known, depending on the expression around it. The reset testbench tests for unknown bits with an XOR reduction, which is x exactly when a bit is x or z.

Layout
------

Each drawn leaf is a Magic script in ``layout/``, built by ``make layout`` into ``build/layout/`` and judged by ``signoff run signoff/lenif_core.toml`` on its capacitance-only extraction. Side runs that simulate the drawn leaves inside the whole circuit use a copy of ``signoff/lenif.toml`` whose ``[[cell]]`` entries give the drawn leaves their layout.

MIM units above 30 um
   The kit's Magic procedure for cap_mim_m3_1 cuts any side above 30 um to 30 um with only a line on standard error, so the four 31 um by 32 um units of Cint would have been drawn 9.3% short and refused by LVS. Cint is now eight units of the packet capacitor's 22.4 um square, 8.14 pF at tt by the kit's model against 8.03 pF for the old units. The function bench at tt on the schematic reads a rate ratio of 9.789 (197.12 kHz and 1929.5 kHz) against 9.790 (197.09 kHz and 1929.6 kHz) before.

Metal4 over a MIM counted again
   Magic's sky130A extraction keeps the MIM layers out of the metal planes' order, so metal4 over metal3 inside each capacitor is extracted as wiring capacitance on top of the device, although the top plate screens it. Extracted Cint reads 370.6 fF (4.5%) above the kit's eight units at every corner, which is 84 aF/um2 over the 22 um square of metal4 on each unit plus its edges. In a probe of one 22.4 um unit, a contact coverage of 30% (``ccov 30``) cut the added capacitance from 44.7 fF to 15.5 fF with no DRC error. Cint keeps the kit's full coverage, because 4.5% of Cint moves the dip and the loop time constant by under 1%. The packet capacitor sets the gain one to one, so its extraction must be compared with its schematic before a gain shift is trusted.

Cint row across the cap corners
   The kit's cap corners move the MIM capacitance per area by +11.5% and -11.1% (2.231 and 1.778 fF/um2 against 2.00), so no row on Cint's absolute value within a few percent holds at ss_cold and ff_hot. The core bench compares the drawn leaf with eight kit units at the same corner instead. The ratio is 1.0455, 1.0405 and 1.0516 at tt, ss_cold and ff_hot, and extracted Cint is 8.51, 9.52 and 7.55 pF.

End dummies of the input pair
   ABBA on one diffusion puts ``drain_int`` at both row ends, so a dummy that shared an end would have to be tied to ``drain_int`` and would load one latch node only. Each dummy has a diffusion of its own, 0.3 um from the row, with every pin on ``vss``. ``drain_int`` still has both end diffusions against the one middle diffusion of ``drain_th``. With the stage's diode loads the core bench reads 8.60 fF and 7.72 fF at the two drains at tt, against 6.47 fF and 6.82 fF on the schematic. In a side run of the comparator block bench at tt with the extracted pair, the release at 5 mV of overdrive took 89.2 ns against 87.3 ns on the schematic, and the hysteresis stayed at 5.57 mV.

Gate contacts on both sides of the pair
   With L = 0.25 um the generator alternates the gate contacts of the four fingers between bottom and top, so each input has one contact on each side of the row. Each input is collected on metal2 on both sides, and the two sides are joined by a metal3 strap at one row end (``vint`` on the left, ``vth`` on the right).

Offset row on a capacitance-only extraction
   Extraction with ``parasitics = "c"`` adds no resistance, so the drawn pair's DC offset is zero by construction at every corner. The offset row catches a missing or miswired finger, not a gradient or a resistive drop.

Operating-point figures lost to the next analysis
   The first core pair deck computed its balance figures after the ``op`` and printed them after the ``dc`` sweep, whose new plot no longer holds the ``op`` vectors, so every figure failed with "no such variable". Each analysis now prints its own figures before the next one starts.

Bottom plates on vint at the slow corner
   The drawn Cint puts 123.5 fF more on ``vint`` to ``vss`` than its schematic: about 85 fF of metal3 bottom plate over the substrate, and about 40 fF of the load's metal4 over metal3 counted again. In side runs at ss_cold with the extracted Cint, the dump block bench read a packet change of -0.1007% for a dump 20% longer, against -0.063% on the schematic and a limit of 0.1%. Lumped copies of the schematic located the cause. With only the 123.5 fF on ``vint`` it read -0.102%, and with the parts counted again taken out (45 fF on Cint, 84.5 fF on ``vint``) it read -0.091%. A drawn load of 21 um square (0.90 pF by the kit's model), which with its bottom plates keeps ``vint`` near the schematic's value, read -0.070%, with a worst residual of 1.403% and a virtual ground error of 3.22 mV at ss_cold in the linearity bench, against 1.406% and 2.84 mV with the 22 um load. A contact coverage of 30% on every unit read -0.095%. The load is now 21 um square. With the OTA's inner wire loads and its restored margins, and lenif_cint, lenif_packet and lenif_comp_pair extracted, the dump block bench reads -0.024%, -0.069% and +0.007% at tt, ss_cold and ff_hot, and the ota bench reads phase margins with Cp on and off of 72.7 and 63.2 degrees at tt, 74.5 and 63.7 at ss_cold, and 71.6 and 62.5 at ff_hot.
   A first 21 um load came out unconnected, because Tcl divides two integers to an integer, so its top-plate stub stopped 0.4 um short of the plate. Every half size in the script is now taken with ``/ 2.0``.

Tcl command names in a layout script
   The first packet script named its finger procedure ``switch``, which replaced Tcl's own command, so the kit's device procedures, which use ``switch``, stopped at the first device with "wrong # args". The procedure is now ``finger``, and no procedure in a layout script takes the name of a Tcl command.

Gate contacts on one side
   Every finger of lenif_packet has its gate contact on one side only (``topc 0`` or ``botc 0``), so that its diffusions can be wired from the other side. Without the second contact the generator centres the cell on what remains, which moves the diffusion 0.155 um off the cell's centre, so the script places each finger by the lower edge of its diffusion. The two dump fingers share the ``middle`` diffusion. Their gate pads, both on ``ph2``, are then 0.11 um apart, under the poly and local interconnect spacing, so the gap is filled on poly, local interconnect and metal1.

Packet capacitor stray
   The extracted lenif_packet carries 17.9 fF of wiring from ``cp`` to ``vss``, 1.1 fF from ``cp`` to other nets and 2.3 fF on ``middle``. With a contact coverage of 30% (``ccov 30``), about 15.5 fF of the 17.9 fF is metal4 over the bottom plate counted again. The core bench reads a packet ratio of 1.0131, 1.0171 and 1.0091 at tt, ss_cold and ff_hot on the extracted cell, against 0.9929, 0.9984 and 0.9929 on the schematic. Coverages of 20% and 10% were also drawn DRC clean and gave 13.6 fF and 9.2 fF, and 10% read 1.0045 at tt. The cell keeps 30%.

Junction area of a device with drain and source on one net
   Each canceller has drain and source on one net and its gate on ``ph1_b`` or ``ph2_b``, so the sign-off LVS keeps it, and netgen matches all eight devices of lenif_packet. Magic's netlist gives the second terminal of such a device the whole net's diffusion area and perimeter, on top of what the other terminals on that net carry. The canceller on ``cp`` has 1.74 um2 and 14.32 um on its source where 0.145 um2 and 1.58 um are drawn, and those on ``middle`` and ``iin`` are counted the same way. With the drawn values written back in a copy of the extracted netlist, the packet at tt fell by 1.14 fC (0.23%). The sign-off netlist is used as Magic writes it.

Drawn packet cell in the whole circuit
   In side runs with only lenif_packet extracted, the function bench at tt read 193.15 kHz and 1890.7 kHz, a rate ratio of 9.789 and 10.99 uA of supply current, against 197.12 kHz, 1929.5 kHz, 9.789 and 11.01 uA on the schematic. Both rates fall by 2.0%, because the stray on ``cp`` adds to the packet. The dump block bench read packet changes of -0.002%, -0.076% and +0.063% at tt, ss_cold and ff_hot, against +0.003%, -0.063% and +0.070% on the schematic.

Drawn leaves in the whole circuit
   In side runs with both drawn leaves extracted, the function bench at tt read a rate ratio of 9.787 (196.93 kHz and 1927.4 kHz), 11.03 uA of supply current and +0.41 mV of period-averaged virtual ground error at 1 uA, against 9.789, 11.01 uA and +0.02 mV on the schematic. The comparator block bench read 89.2 ns of release delay at tt against 87.3 ns. The ota bench read phase margins with Cp on and off of 70.1 and 59.6 degrees at tt, 71.8 and 60.2 at ss_cold, and 68.9 and 58.7 at ff_hot. The dump block bench read packet changes of -0.043% and +0.021% at tt and ff_hot, against +0.003% and +0.070% on the schematic.

OTA floor plan
   The OTA is drawn in rows of kit devices joined through channels between the rows, with vertical metal2 stubs from each strip or gate to one metal3 bus a net. The input row is one 32-finger diffusion of sixteen two-finger units in the order ``dx fy dy fx fx dy fy dx``, twice, so that each device's four units share the row's centre and both halves of the split pair share it too. A dummy on ``vss`` on its own diffusion stands at each end. The tail is four rows of 24 fingers, which LVS merges into the schematic's single device. The cross mirrors are eight two-finger units on a 3.16 um pitch with a dummy on its own diffusion at each end, so that their stubs fall between the input row's drain stubs in the channel that carries ``dx``, ``fy``, ``dy`` and ``fx``, from the bottom, at 1.4 um to 2.8 um spacing. The boost copies, switches, fold clamps and pfet cascodes sit beside the mirrors, and the nfet cascodes and output mirror beside the input row. The leaf is 5056 um2 (about 74 by 69 um).

Gate via read as a finger index
   The first script passed the mirror units' gate via position to a procedure that read a number as a finger index, so each unit's gate bridge ran 26 um along the pad row. Magic's DRC found it as metal1 and metal2 spacing errors. The via position is now passed as a coordinate.

Pads on a 0.15 um gate
   The kit's gate pads on the 0.15 um boost copies and switches are under metal1's minimum area (met1.6) when their row is left unconnected. The unused pad of each such finger is widened outward on metal1.

Substrate taps within 15 um
   With taps only at the cell's edges, the input row and the middle of the tail rows were more than 15 um from a p-tap (LU.2). Tap columns stand beside the input row, and a tap row runs along each vss channel between the tail rows, tied to the tail's source stubs. The right column sits 0.5 um from the vcp sink's diffusion, which was first placed inside diff/tap.3.

Figures lost to the next AC analysis
   The first core OTA deck computed its gain from the transconductance vector of the first AC plot after the second AC analysis, which no longer holds it. The transconductance is kept in a variable.

Inner nodes of the drawn OTA
   The first drawing put far more wiring capacitance on the fold and mirror nodes than the 10 fF that the schematic carried. Its largest parts were about 7.5 fF from each drain net to ``tail`` through the 10 um metal1 strips beside the source strips, 4 fF to 6 fF to ``vdd`` and 2 fF to 6 fF between the four drain buses, which ran side by side at 0.4 um spacing. In side runs with that extraction, the dump block bench read packet changes of +0.110%, -0.619% and +0.187% at tt, ss_cold and ff_hot for a dump 20% longer, against +0.003%, -0.051% and +0.030% on the schematic and a limit of 0.1%. The ota bench read a phase margin with Cp off of 58.9, 59.9 and 57.7 degrees, against 62.6, 63.3 and 61.8 on the schematic.

   The input row, the cross mirrors and the pfet and nfet cascodes now carry metal1 only over the part of each strip next to its via (a fifth of the input row's strips, two fifths of the others). The input row and the cross mirrors have no top gate pads. The drain buses are spaced further apart, and the input units are ordered so that most neighbouring drain strips belong to nodes that swing together (``dx`` with ``fy``, ``dy`` with ``fx``). The table gives the extracted wiring capacitance (``signoff extract signoff/lenif_core.toml lenif_ota``, capacitance only).

   ======  =============  =======
   Node    First drawing  Now
   ======  =============  =======
   dx      29.6 fF        22.7 fF
   dy      29.6 fF        23.1 fF
   fx      29.0 fF        22.6 fF
   fy      31.6 fF        26.1 fF
   xd      11.4 fF        10.9 fF
   iin     24.2 fF        18.6 fF
   vint    6.6 fF         6.9 fF
   ======  =============  =======

   The strip metal cut the coupling to ``tail`` to 3.2 fF to 3.4 fF on each drain net. In side runs with the present extraction, the dump block bench reads +0.113%, -0.210% and +0.116% at tt, ss_cold and ff_hot, and the ota bench reads phase margins with Cp on and off of 70.7 and 60.4 degrees at tt, 72.6 and 61.3 at ss_cold, and 69.2 and 59.2 at ff_hot. The core row reads 96.07, 79.53 and 118.33 uS. The OTA's layout key is therefore still not given in signoff/lenif.toml. This is open.

Drain coupling against drain load
   Side runs of the dump block bench on copies of an extraction, the one with the shield described below, located the tt residual. With every capacitance between two of ``dx``, ``dy``, ``fx`` and ``fy`` moved to ``vss`` at its full value on each node, the packet change read +0.070%, -0.253% and +0.107% at tt, ss_cold and ff_hot. The coupling between the drain nets sets the tt figure, whether the two nodes swing together or against each other, while ss_cold follows the total load on the nodes. Magic extractions of the layout with its buses labelled, one without the cross mirrors and one without the pfets beside them, put about 7.4 fF of the remaining drain-to-drain coupling in the input row and its stubs, 7.4 fF in the mirror row and 3.1 fF in the boost, clamp and cascode group.

Circuit changes on the extracted OTA
   Side runs with the extraction edited to match an edited schematic measured three circuit changes, one at a time and together. The table gives the dump block bench's packet change for a dump 20% longer at each corner and the ota bench's phase margin with Cp off at ff_hot. The last row is now in the schematic and the layout.

   ====================================  =======  =======  =======  ================
   Change                                tt       ss_cold  ff_hot   Cp off at ff_hot
   ====================================  =======  =======  =======  ================
   none                                  +0.113%  -0.210%  +0.116%  59.2 degrees
   pfet cascodes M5 at W = 6 um          +0.085%  -0.204%  +0.109%  59.3 degrees
   96 tail units                         +0.128%  -0.027%  +0.102%  59.1 degrees
   both                                  +0.099%           +0.095%
   both, fold clamps M15 at L = 0.75 um  +0.074%  -0.052%  +0.087%
   both, fold clamps M15 at L = 0.6 um   +0.053%  -0.063%  +0.077%  59.2 degrees
   ====================================  =======  =======  =======  ================

   The four extra tail units raise the dump block bench's quiescent current at tt from 7.62 uA to 7.93 uA. The phase margin with Cp off at ff_hot stays near 59 degrees under every change, so reaching 60 degrees needs less capacitance on the mirror and fold nodes. The mirror row is the next target, for example a shorter channel between the input and mirror rows, with the nfet cascodes' six buses moved out of it.

Drain strip metal read upside down
   The kit's device procedures take ``viasrc`` for the odd strips and ``viadrn`` for the even strips, and a coverage with a leading "+" anchors the metal1 at the strip's bottom end. The first cut of the cascodes took "+" as the top end, so the metal1 missed every via, and LVS found 41 nets against 21.

Top pad row dropped
   A device drawn with ``topc 0`` has a box 0.31 um (nfet) or 0.19 um (pfet) shorter, and the script centres each device on its box. On the input row the end dummies' metal1 then missed the moved strips and Magic's DRC found met1.2 errors. The placement now adds the lost height back.

Narrow stubs and buses
   Metal2 stubs of 0.14 um between their via pads and metal3 buses of 0.3 um gave 288 metal2 and 72 metal3 spacing errors around the vias' own pads, and were dropped.

Shield between the drain buses
   A metal3 line on ``vss`` between the ``dx``, ``fy`` pair of buses and the ``dy``, ``fx`` pair cut the coupling between ``dy`` and ``fy`` little and added 3.5 fF from ``fy`` to ``vss``. The dump block bench read +0.115%, -0.205% and +0.116%, and the shield was dropped.

Other bus orders and metal4 mirror stubs
   With the drain buses in the order ``fx``, ``fy``, ``dy``, ``dx`` from the bottom, which shortens the runs where a mirror stub passes an input stub of another net, the drain-to-drain coupling fell by 0.7 fF in all, but ``fx`` rose to 26.0 fF and ``xd`` to 12.1 fF beside each other. Bringing the mirror stubs down on metal4, clear of the input row's metal2 stubs, left every drain net within 0.6 fF of its value. Neither was kept.

Block bench stall with the drawn OTA
   With the extracted OTA, the ota block bench's transient stops at tt with a timestep too small at ``vbn`` at 18.9 ps, in its first steps rather than at the dump edge. Each option tried clears one case and stops another. At abstol 1e-12, or with Gear integration, or with ``itl4 = 100``, the extracted OTA runs at tt (gm_eff_ratio 0.896, 0.900 and 0.900). On the schematic, ``itl4 = 100`` runs at tt and ff_hot (0.985 and 1.247), but ss_cold then stops at 0.16 ps. Gear integration stops there too, and ``rshunt = 1e12`` stops at the held output's branch. With ``itl4 = 100`` and the default abstol, the schematic at tt and ss_cold and the extracted OTA at tt all stop at 10 ps. The stall came from the ``.ic`` that precharged Cp, as the next entry describes.

Drawn OTA with the narrower cascodes
   The pfet cascodes M5 are drawn as four 1.5 um fingers, the fold clamps M15 at L = 0.6 um and the tail as four rows of 24 fingers. In side runs with the extraction of this layout, the dump block bench reads packet changes of +0.051%, -0.064% and +0.074% at tt, ss_cold and ff_hot for a dump 20% longer. The ota bench reads phase margins with Cp on and off of 70.7 and 60.4 degrees at tt, 72.8 and 61.4 at ss_cold, and 69.2 and 59.2 at ff_hot. The core row reads 99.80, 82.57 and 122.80 uS. The ota block bench on the extraction reads a gm_eff_ratio of 0.836, 0.718 and 1.034, so ss_cold keeps only 0.018 above its floor of 0.7. The leaf is still 5056 um2.

Virtual ground at ss_cold on the drawn core
   With every leaf extracted and the fold clamps at L = 0.6 um, the linearity bench read a period-averaged virtual ground error of -5.30 mV at 1 uA at ss_cold, against -3.60 mV with the OTA's schematic and the other leaves extracted, and a limit of 5 mV. The shorter clamps end the boost early, so the OTA returns less charge in a dip (gm_eff_ratio 0.718 at ss_cold). The clamps are now L = 0.8 um. On the drawn core the error reads -4.92 mV at ss_cold, the ota block bench reads a gm_eff_ratio of 0.737 at ss_cold and 1.081 at ff_hot, the dump block bench reads -0.085% at ss_cold and +0.074% at ff_hot, and the ota bench reads 69.7 and 60.0 degrees with Cp on and off at ff_hot. A 22 um Cint load with the 0.6 um clamps read -4.90 mV but a packet change of -0.140% at ss_cold, so it was not kept. Both the virtual ground at ss_cold and the dump change at ss_cold keep under 0.1 mV and 0.02% of room. These are side runs of ``signoff sim`` on the extracted leaves. With the 0.8 um clamps the ota block bench stalled again at tt, at 0.27 ns with a timestep too small at the held output of its open-loop copy. A 1 Ohm resistor in series with that held output clears it at every corner, and gm reads 99.8, 82.6 and 122.8 uS and the gm_eff_ratio 0.867, 0.737 and 1.081 at tt, ss_cold and ff_hot. itl4 of 100 still stalled at tt, and Gear integration at ff_hot.

Tail stubs beside the input row's tail stubs
   With 24 fingers a row, the tail rows' strips moved by half a pitch, and the stubs of their seventh and seventeenth strips came within 0.39 um of the input row's tail stubs on the same bus. Magic's DRC found met2.2 and via2.2 errors there. Stubs of one bus closer than 0.56 um are now bridged on metal2 at the bus and share one via2.

Precharge by .ic stalls the block bench
   The ``.ic`` that precharged Cp to 0.15 V stalled the ota block bench's transient at its first time point (1.25 ps), on the schematic at ss_cold with the new sizes and on the earlier extraction at tt. Without the ``.ic`` both ran. Gear integration, cshunt 1e-18, xmu 0.49, gmin 1e-13, the default abstol, chgtol 1e-16, a maximum step of 0.1 ns, noopiter, a reset before the transient and pivrel 1e-2 each stopped at the same point. Cp is now precharged from 0.15 V through 1 GOhm, and the charge returned is taken from Cp's voltage at 99 ns. A first path of 100 GOhm let the dump switch's leakage move Cp's start, which deepened the dip and read 0.806 instead of 0.836 at tt on the extraction while the formula still assumed 0.15 V. With the 1 GOhm path the bench reads Gm of 99.79, 87.32 and 117.41 uS, gain of 80.40, 80.41 and 82.22 dB and a gm_eff_ratio of 0.899, 0.763 and 1.114 at tt, ss_cold and ff_hot on the schematic, and 99.80, 82.57 and 122.80 uS, 80.39, 80.49 and 82.07 dB and 0.836, 0.718 and 1.034 on the extraction. The schematic at tt read 0.900 with the ``.ic``.

End dummies of the OTA's input row
   The input row's end dummies shared the ``tail`` diffusion, with gate, drain and source on ``tail``. Magic gives the second terminal of such a device the whole net's diffusion, so in ``build/extracted/lenif_ota.spice`` (``make build``, which runs ``signoff extract signoff/lenif_core.toml lenif_ota``) the dummy X48 carried as = 82.94 um2 and ps = 610.86 um, the whole of ``tail`` counted again. The dummies now stand on diffusions of their own, 0.27 um (diff/tap.3) beyond each end of a 32-finger input row, with every pin on ``vss`` under metal1 joined to the tap columns. The junction on ``tail`` went from 161.53 um2 and 1190.85 um to 77.14 um2 and 569.70 um, which is what is drawn, and the wiring from ``tail`` to ``vss`` from 22.56 fF to 22.51 fF. The dummies' own second terminal now carries the ``vss`` net's 44.20 um2, where the junction has no bias. With ``signoff sim signoff/lenif.toml BENCH --corner CORNER`` on the merged extraction, the dump block bench reads packet changes of +0.074%, -0.057% and +0.079% at tt, ss_cold and ff_hot, against +0.052%, -0.084% and +0.075% before. The ota bench reads phase margins with Cp on and off of 71.1 and 61.1 degrees at tt, 73.0 and 61.9 at ss_cold, and 69.7 and 60.1 at ff_hot, against 71.1 and 61.0, 73.0 and 61.8, and 69.7 and 60.0 before. The ota block bench reads a gm_eff_ratio of 0.883 at tt and 1.099 at ff_hot and stalls at ss_cold with a timestep too small at ``vbn`` at 23 ps. Before, it read 0.867 at tt and 0.737 at ss_cold and stalled at ff_hot at 102 ns at ``vneg``. The next note gives the tolerance that now runs it at every corner.

Block bench stall on the merged extraction
   With the OTA simulated from its merged extraction, the ota block bench's transient stopped with a timestep too small at ff_hot (at ``vneg`` at 102 ns), and once the input row's end dummies stood on their own diffusions, at ss_cold (at ``vbn`` at 23 ps). abstol 1e-12 instead of 1e-13 runs all three corners on the merged extraction and reads a gm_eff_ratio of 0.883, 0.749 and 1.099 at tt, ss_cold and ff_hot (``signoff sim signoff/lenif.toml ota_block --corner CORNER``), where abstol 1e-13 read 0.883 at tt and 1.099 at ff_hot.

CPU time
--------

Tolerances that move the rates
   Side runs of the function bench at tt on the merged extraction (``signoff sim signoff/lenif.toml function --corner tt`` in copies whose ``[spice]`` options differed) read 193.19 kHz and 1896.5 kHz at reltol 1e-5 and the same to five digits at 1e-6, which took 1.9 times as long. At reltol 3e-5 the rates fell by 0.27% and 0.16% and the interval ratio at 100 nA fell to 99.4%, and at 1e-4 the 1 uA plateau locked only after 10.6 us. trtol 20 moved the 1 uA rate by -0.08% and saved nothing, and trtol 70 saved 12% of the time but moved the rates by -0.19% and -0.21% and locked the 1 uA plateau after 6.9 us. The rate benches therefore stay at reltol 1e-5 and the usual trtol, and the timepoints of a packet are set by the edges of the phase generator and comparator, about 650 at tt, not by the truncation error.

Fixed steps between packets
   The supply bench ran at a 10 ns maximum step for 140 us, and the 100 nA plateaus of the linearity and range benches at 20 ns for 92 us, so a third to a fifth of their timepoints fell between packets. At 100 ns the supply bench's rate changes moved by at most 0.0008 points at tt, ss_cold and ff_hot against 10 ns, and by at most 0.0006 points at tt against 50 ns. The 100 nA rate of the linearity bench at tt read 193.234 kHz against 193.235 kHz at 20 ns and 193.234 kHz at 50 ns, with 11923 timepoints in that plateau against 14857.

Merged netlist named before it exists
   Once signoff/lenif.toml named build/merged/CELL.spice as each drawn leaf's ``extracted`` netlist, ``signoff extract signoff/lenif.toml`` refused to run in a clean clone, because that file is made from the extraction itself. The build now extracts through signoff/lenif_core.toml, which lists the same layouts with ``parasitics = "c"``, and its output matched the extraction through lenif.toml byte for byte on all four leaves.
