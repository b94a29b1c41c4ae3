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

Comparator
----------

Load ratio set by width
   A cross-coupled load of W = 1.08 um against a diode load of W = 1 um gave an effective ratio of only 1.011, because of the narrow-width effect, and 0.17 mV of hysteresis. The loads are now built from equal 0.5 um fingers, six cross-coupled against five diodes.

Erratic 0.42 um fingers
   Load fingers of 0.42 um gave erratic trip points, and one ratio held its state over a band wider than 40 mV. Fingers of 0.5 um behave monotonically.

Slow release with long loads
   With loads of L = 0.5 um the release delay was 280 ns to 300 ns. Inside the hysteresis band the high latch node sits near ``vdd`` and must creep down about 0.5 V on the overdrive current alone. A shorter input pair (L = 0.25 um) and loads of L = 0.4 um keep that swing small. Loads shorter than 0.4 um make the hysteresis fall with temperature (7.1, 5.7 and 4.3 mV at 0, 27 and 70 C for L = 0.22 um).

Hysteresis spread under mismatch
   Twelve mismatch samples of the comparator block bench at tt gave hysteresis from 0.14 mV to 11.3 mV, and trip midpoints moved by about 10 mV. The ratio of cross-coupled to diode devices is only ln(6/5), about 0.18, and the threshold mismatch of 1 um2 load devices gives about the same spread. This is open. A hysteresis set by a current steered by the output state, ratioed in long current-source devices, would not depend on the load's threshold match.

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
   The dump is now timed by one 50 nA bias finger charging a MIM ramp capacitor against a static ``limit`` made by 100 nA through a res_high_po line matched to the bias resistor, so the time goes as R C and the line no longer swings.

Timer comparator rearm fight
   After a trip the first stage of the timer comparator stayed high while the rearm device pulled the gain stage up, and the two fought for tens of nanoseconds (0.69 uA in that group). An nfet gated by ``ph1`` now clears the first-stage output when ``ph1`` closes, and the group draws 0.16 uA.

Crossbar current behind slow edges
   The slow fall of the timer comparator output and of the gap nodes drove ordinary inverters, which drew crossbar current. Each is now a NOR with ``ph1`` or ``open_b``, with a 50 nA leg on the slow side.

Hold-off spread at the slow corner
   The hold-off tripped an nfet threshold from a PTAT current, so it spread 3.2 times over the corners (198 ns at ss_cold, 62 ns at ff_hot). At ss_cold the busy time was 516 ns against 440 ns, and at ff_hot the comparator's release could end after the hold-off. The hold-off now runs a second 50 nA ramp from the closing of ``ph1`` against the same ``limit`` as the dump, with the timer comparator's tail switched between the two pairs. It spreads like the dump (1.30 and 0.75 times tt), the busy time at ss_cold is 437 ns, and the release ends 6 ns before the hold-off at ff_hot.

Bistable idle run latch
   While idle, both inputs of the run latch are inactive, so it had two stable states. At ss_cold and a 20 ns maximum step, ``run`` sometimes flipped with ``fire`` low, and the 1 uA intervals alternated between 573 ns and 594 ns. The latch's holding gate now also takes ``ph1_b``, so it holds only while ``ph1`` is open.

Gap tails that do not shorten the gap
   Four, six, ten and sixteen tail fingers gave gaps of 29.9, 27.4, 25.7 and 24.9 ns at tt, because the drain capacitance of the L = 2 um tail grows with its current. A small cascode (W = 0.42 um, L = 0.15 um, gate at ``vdd``) keeps that drain off the gap node and gives 18.7 ns with ten fingers. A shorter first gap does not shorten the busy time, because the dump timer starts when ``ph1`` opens.

Hold ramp behind a series switch
   The first hold ramp charged through a series switch whose drain sat at ``vdd`` while open and dumped its charge onto the ramp when it closed. The new ramp is reset by a shunt switch to ``vss``.

Bias kick from the gap tails
   The switched sources of the gap tails kick ``vbn`` by 16 mV to 20 mV peak to peak at ff_hot in the phase block bench. ``vbn`` also biases the OTA and the comparator. This is open.

Dump length moves the rate
   At tt, a dump 4% longer (187 ns to 194.5 ns) moved the 1 uA rate by -0.94% and the rate ratio from 9.908 to 9.810, in one pair of function bench runs. The budget allows under 0.1% for a dump 20% longer, so the integrator does not settle within the dump. This is open and bears on the linearity and supply-step rows.
