Lenif datasheet
===============

Lenif turns the current that enters its virtual ground ``iin`` into a rate of 0.5 pC charge packets, one pulse on ``pulse`` for each, at about 1.92 kHz per nA at tt. The rate is linear within 2% of reading from 1 nA to 1 uA at every corner of supply, temperature and process, untrimmed. lenif_counter counts the pulses over back-to-back windows of ``clk`` periods and tells whether the last window counted more than the one before it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin of lenif_top
     - Direction
     - Description
   * - ``vdd``
     - supply
     - 1.62 V to 1.98 V
   * - ``vss``
     - ground
     -
   * - ``vref``
     - input
     - Virtual ground reference, 0.65 V
   * - ``vpre``
     - input
     - Precharge reference, ``vref`` - 0.5 V
   * - ``iin``
     - input
     - Virtual ground, where the input current enters
   * - ``pulse``
     - output
     - High during each dump, 0 to ``vdd`` CMOS

.. list-table::
   :header-rows: 1

   * - Pin of lenif_counter
     - Direction
     - Width
     - Description
   * - ``clk``
     - input
     - 1
     - Counting clock, at least 8 MHz at full scale
   * - ``rst_n``
     - input
     - 1
     - Asynchronous reset, active low, released through two ``clk`` stages
   * - ``pulse``
     - input
     - 1
     - ``pulse`` of lenif_top, asynchronous to ``clk``
   * - ``window``
     - input
     - 16
     - Window length in ``clk`` periods, held while counting
   * - ``count``
     - output
     - 16
     - Pulses counted in the last window
   * - ``rise``
     - output
     - 1
     - 1 when the last window counted more than the one before it, 0 for equal counts
   * - ``valid``
     - output
     - 1
     - High for one ``clk`` period when ``count`` and ``rise`` are new

The first decision after reset has no previous window, and its ``rise`` has no meaning.

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply ``vdd``
     - 1.62 V to 1.98 V
   * - Temperature
     - 0 C to 70 C
   * - Input current into ``iin``
     - 1 nA to 1 uA within 2% of reading, 300 pA at 70 C within 2% (stretch)
   * - Busy-time limit
     - The rate saturates at 1 / t_busy, from about 1.41 uA of input at ss_cold, 1.50 uA at tt and 1.62 uA at ff_hot (model)
   * - Input source
     - Every row is judged with the benches' source: a current with a 10 V output coefficient (a 1:100 PMOS copy with a 10 V Early voltage) and 0.5 pF on ``iin``
   * - ``vref``, ``vpre``
     - 0.65 V and 0.15 V, each through 100 Ohm in the benches
   * - ``clk`` of the counter
     - 20 MHz at most (the routed netlist's timing), at least 8 MHz at full scale

With no input there are no pulses. Leakage then walks the integrator to a rail, and at 1 nA the first packet can take up to about 6 ms.

Performance
-----------

Every figure below comes from the ``signoff run signoff/lenif.toml`` of one ``.ci/run`` in a clean clone of commit 164ba9b with an empty HOME, or from that run's bench logs, except where a row names another run. The ``.ci/run`` of commit 8f2cc04, with the same circuit and the supply bench at a 100 ns maximum step, gave the same figures outside the supply bench to every printed digit. In that run the four drawn leaves (lenif_ota, lenif_cint, lenif_packet and lenif_comp_pair) are simulated from their capacitance-only extraction with parallel fingers merged, and lenif_bias, lenif_comp_stage and lenif_phase from their schematics with junction areas, with estimated wire loads for the routes between leaves. The table calls this the extracted core. ``signoff`` labels every transistor row "on the schematic", because the configuration is of kind models, whatever the leaves' netlists. The typical corner tt is 1.8 V and 27 C, ss_cold is the slow process at 1.62 V and 0 C with high resistors and capacitors, and ff_hot is the fast process at 1.98 V and 70 C with low resistors and capacitors.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - decision
     - at least 4 correct bits
     - 4
     - 4
     - 4
     - extracted core, counter RTL in d_cosim
   * - function_typical
     - rate ratio 9.5 to 10.5
     - 9.795
     -
     -
     - extracted core
   * - function
     - rate ratio 9.5 to 10.5
     - 9.795
     - 9.784
     - 9.828
     - extracted core
   * - linearity
     - at most 2 %
     - 1.382 %
     - 1.387 %
     - 1.145 %
     - extracted core
   * - linearity_mismatch
     - at most 2 % over 20 samples at tt
     - 1.141 % to 1.530 %
     -
     -
     - extracted core
   * - virtual_ground
     - at most 5 mV
     - 1.41 mV
     - 4.63 mV
     - 0.87 mV
     - extracted core
   * - supply_step
     - at most 0.3 %, +100 mV from 1.8 V at tt and from 1.62 V at ss_cold, -100 mV from 1.98 V at ff_hot
     - 0.121 %
     - 0.198 %
     - 0.145 %
     - extracted core
   * - supply_step_fast_cold
     - at most 0.3 %, -100 mV from 1.98 V at ff_hot's process, R and C and 0 C
     -
     -
     - 0.129 %
     - extracted core
   * - supply_step_cold_low_supply
     - at most 0.3 %, +100 mV from 1.62 V at 0 C, at tt's and ff_hot's process, R and C
     - 0.148 %
     -
     - 0.116 %
     - extracted core
   * - supply_current
     - at most 12 uA at tt
     - 11.24 uA
     -
     -
     - extracted core
   * - ota_phase_margin
     - at least 55 degrees, Cp on and off
     - 71.1, 61.1
     - 73.0, 61.9
     - 69.7, 60.1
     - extracted core
   * - bias_startup
     - at most 20 us after 10 us and 1 ms ramps from 0 V, to within 1% of the bias current
     - 3.68 us
     - 6.52 us
     - 0.00 us
     - schematic (lenif_bias)
   * - model_agreement
     - at most 1 %
     - 0.013 %
     - 0.114 %
     - 0.016 %
     - model against extracted core
   * - logic_bench
     - 0 failures
     - 0
     -
     -
     - counter RTL in Icarus
   * - logic_route
     - 0 violations
     - 0
     -
     -
     - routed counter
   * - logic_setup_slack
     - at least 0 ns, slow and fast
     - 8.938 ns
     -
     -
     - routed counter
   * - logic_hold_slack
     - at least 0 ns, slow and fast
     - 0.108 ns
     -
     -
     - routed counter
   * - linearity_stretch (stretch)
     - at most 0.5 %
     - 1.382 %
     - 1.387 %
     - 1.145 %
     - extracted core, missed
   * - range_300p (stretch), at 70 C
     - at most 2 %
     - 0.166 %
     - 0.193 %
     - 0.144 %
     - extracted core
   * - gain (reported)
     -
     - 1.922 kHz/nA
     - 1.700 kHz/nA
     - 2.186 kHz/nA
     - extracted core
   * - decision_error_rate (reported)
     -
     - 0 %
     - 0 %
     - 0 %
     - model

The linearity error is the compression at 1 uA that the OTA's tracking error leaves, and it is negative at every corner. The stretch row of 0.5% would need an OTA Gm of about 330 uS, which the supply row does not allow. The gain is reported and not bound, and follows the packet charge, which moves with the MIM corner and with the stray of the drawn packet cell. The specification rows with the least room are the virtual ground at ss_cold (4.63 of 5 mV) and the linearity at ss_cold (1.387 of 2%). The supply step reads at most 0.198% in this table, at ss_cold, and 0.216% at the slow crossing with low R and C, which ``make crossings`` runs outside CI. Of the project's own rows, the busy time (426.0 of 440 ns) and the hold-off (104.5 ns against at least 100 ns) at ss_cold have the least room. The counter's slack is timed on the kit's slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty at 20 MHz with a 5% derate, and the worst setup and hold figures come from the slow and the fast corner.

The block budgets are held by the project's own rows on the same run.

.. list-table::
   :header-rows: 1

   * - Own row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - interval_spread
     - at least 90 %
     - 99.96 %
     - 99.42 %
     - 99.15 %
   * - fire_single_edge
     - 0
     - 0
     - 0
     - 0
   * - fire_single_edge_mismatch
     - 0 over 20 samples at tt
     - 0 to 0
     -
     -
   * - unpaired_trips
     - 0
     - 0
     - 0
     - 0
   * - ph1_single_opening
     - 0
     - 0
     - 0
     - 0
   * - ph1_single_opening_fast_cold
     - 0 at ff_hot's process, R and C and 0 C
     -
     -
     - 0
   * - dump_settling
     - at most 0.1 %
     - 0.027 %
     - 0.056 %
     - 0.003 %
   * - supply_known_vpre
     - 0.27 % to 0.33 %
     - 0.303 %
     - 0.304 %
     - 0.305 %
   * - supply_known_vref
     - -0.33 % to -0.27 %
     - -0.317 %
     - -0.317 %
     - -0.320 %
   * - ota_gm
     - at least 78 uS
     - 99.8 uS
     - 82.6 uS
     - 122.8 uS
   * - ota_gain
     - at least 60 dB
     - 80.4 dB
     - 80.5 dB
     - 82.1 dB
   * - ota_large_signal
     - 0.7 to 1.9
     - 0.883
     - 0.749
     - 1.099
   * - comparator_hysteresis
     - 5 mV to 6 mV
     - 5.70 mV
     - 5.56 mV
     - 5.76 mV
   * - comparator_hysteresis_mismatch
     - 2.5 mV to 9 mV over 20 samples
     - 5.34 mV to 5.89 mV
     -
     -
   * - comparator_edge
     - at most 2 ns
     - 0.47 ns
     - 0.56 ns
     - 0.44 ns
   * - comparator_edge_mismatch
     - at most 2 ns over 20 samples
     - 0.43 ns to 0.52 ns
     -
     -
   * - phase_gap
     - at least 10 ns
     - 17.8 ns
     - 22.5 ns
     - 13.6 ns
   * - phase_gap_after
     - at least 10 ns
     - 18.8 ns
     - 23.8 ns
     - 14.6 ns
   * - phase_busy
     - at most 440 ns
     - 354.6 ns
     - 426.0 ns
     - 288.5 ns
   * - phase_holdoff
     - at least 100 ns at ss_cold
     -
     - 104.5 ns
     -
   * - phase_trip_to_dump
     - at most 40 ns
     - 24.9 ns
     - 31.7 ns
     - 21.2 ns
   * - phase_trip_to_dump_mismatch
     - at most 40 ns over 20 samples
     - 23.2 ns to 27.9 ns
     -
     -
   * - phase_vbn_kick
     - at most 5 mV
     - 1.76 mV
     - 0.89 mV
     - 3.57 mV

.. list-table::
   :header-rows: 1

   * - Bench figure
     - tt
     - ss_cold
     - ff_hot
   * - Rate at 100 nA and at 1 uA, kHz (function)
     - 193.54, 1895.8
     - 171.42, 1677.2
     - 219.88, 2160.9
   * - Supply current at 1 nA, 10 nA, 100 nA and 1 uA, uA (linearity)
     - 9.28, 9.30, 9.50, 11.24
     - 7.05, 7.07, 7.23, 8.57
     - 13.31, 13.33, 13.60, 15.96
   * - Deepest virtual ground dip at 1 uA, mV, and its return within 1 mV, ns (linearity)
     - -175.1, 230
     - -181.4, 235
     - -167.7, 192
   * - OTA quiescent current, uA (ota_block)
     - 7.92
     - 5.96
     - 11.16
   * - Comparator release at 5 mV of overdrive, ns, and current, uA (comp_block)
     - 84.3, 0.81
     - 85.0, 0.78
     - 84.5, 0.87
   * - Dump and hold-off, ns, and generator current at 2 MHz, uA (phase_block)
     - 238.4, 79.6, 1.26
     - 275.2, 104.5, 1.02
     - 201.7, 58.7, 1.96
   * - Decision counts at 10 nA, reference, +4 %, -4 % (decide)
     - 97, 101, 97
     - 86, 88, 86
     - 110, 114, 110
   * - Decision counts at 1 uA, reference, +4 %, -4 % (decide)
     - 95, 99, 94
     - 84, 87, 83
     - 108, 112, 108

The decision windows are 500 ``clk`` periods, at 100 kHz for 10 nA and 10 MHz for 1 uA, and the -4% step is taken from the +4% level.

Model
-----

The model's parameters come from the model bench's block runs at each corner, in the same run. The fine sweep and the spot checks come from ``make model`` at commit 8f2cc04, whose model bench gave the same parameters as the run's to every printed digit, and are kept in doc/model_sweep.csv, doc/model_spots.csv and doc/model_decisions.csv.

.. list-table::
   :header-rows: 1

   * - Model figure
     - tt
     - ss_cold
     - ff_hot
   * - Packet charge Q0, fC
     - 515.5
     - 581.6
     - 454.1
   * - Packet capacitance Cp, pF
     - 1.038
     - 1.165
     - 0.919
   * - Integrating capacitance Cint, pF
     - 8.51
     - 9.52
     - 7.55
   * - OTA Gm, uS, and DC gain, dB
     - 99.8, 80.4
     - 82.6, 80.5
     - 122.8, 82.1
   * - Dead time Cp / Gm, ns
     - 10.4
     - 14.1
     - 7.5
   * - Leakage into the virtual ground, pA
     - -1.97
     - -1.95
     - -3.85
   * - Busy time, ns
     - 353.8
     - 425.5
     - 287.7
   * - Comparator delay at the 1 uA slope, ns
     - 99.8
     - 115.9
     - 85.5
   * - Rate at 100 nA, transistors and model, kHz
     - 193.55, 193.58
     - 171.31, 171.51
     - 219.87, 219.83
   * - Model against transistors at 100 nA
     - +0.013 %
     - +0.114 %
     - -0.016 %
   * - Worst model residual from 1 nA to 1 uA
     - -1.196 %
     - -1.435 %
     - -0.980 %
   * - Input where the rate saturates
     - 1.50 uA
     - 1.41 uA
     - 1.62 uA

The transistor spot checks of the whole circuit at tt, off the decade points, read 5.8158, 58.155 and 577.96 kHz at 3 nA, 30 nA and 300 nA, and the model differs from them by -0.013%, -0.003% and +0.079%.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figures are estimates from .noise at fixed operating points of the blocks. The comparator's figure is integrated over its first stage's whole band and is an upper bound.

.. list-table::
   :header-rows: 1

   * - Noise estimate
     - tt
     - ss_cold
     - ff_hot
   * - Trip noise at the comparator input, uV rms
     - 630
     - 579
     - 816
   * - of which the comparator, and vint through its first stage, uV rms
     - 596, 203
     - 549, 184
     - 767, 277
   * - Packet noise, fC rms
     - 0.156
     - 0.142
     - 0.175
   * - of which the noise on cp at the end of the dump, and kT/C of the precharge, uV rms
     - 142, 64
     - 128, 61
     - 161, 69
   * - res_high_po noise over 4kTR
     - 1.000
     - 1.000
     - 1.000
   * - Period jitter at 10 nA and 1 uA, % of the period
     - 1.47, 1.44
     - 1.34, 1.31
     - 1.92, 1.89
   * - Decision error rate, +1 % and -1 % at 256 counts, 10 nA and 1 uA
     - 0 in 200000
     - 0 in 200000
     - 0 in 200000

The trip noise makes most of the period jitter, and it does not add up over a window. It moves the window boundaries by about 0.01 of a period, so in about 0.6% of the draws a window gains or loses one packet, which decides steps up of 0.4% to 0.75% wrongly as often. A step of 1% is 2.56 counts at 256, and no draw decides it wrongly. Below 0.4% the count quantisation decides, as the plot of the decision error rate shows.

Plots
-----

.. figure:: rate.png

   Rate at the four decade points and its error of reading against the line fitted with intercept, at the three corners, extracted core, from the ``.ci/run`` of 8f2cc04.

.. figure:: virtual_ground.png

   ``v(iin) - vref`` over one period at 1 uA, from 50 ns before the packet's ``pulse`` edge, extracted core, from the linearity records of the ``.ci/run`` of 8f2cc04.

.. figure:: supply.png

   Supply current from ``vdd`` over the rate window at each decade point, input and reference currents excluded, extracted core, from the ``.ci/run`` of 8f2cc04.

.. figure:: model_sweep.png

   Model error of reading against the line fitted at the decade points from 300 pA to 1.6 uA (``make model`` at 8f2cc04), with the transistor points of the ``.ci/run`` of 8f2cc04. The model runs past the busy-time limit at the top.

.. figure:: model_decisions.png

   Model decision error rate at tt for steps up and down at windows of 256 counts, 200000 draws from a fixed seed (``make model`` at 8f2cc04). No error in all draws plots as zero.

Drawn leaves
------------

.. list-table::
   :header-rows: 1

   * - lenif_ota
     - lenif_cint
     - lenif_packet
     - lenif_comp_pair
   * - .. image:: lenif_ota.png
     - .. image:: lenif_cint.png
     - .. image:: lenif_packet.png
     - .. image:: lenif_comp_pair.png

The PNGs are rendered from the built GDS by ``make render``. The plots above are made by doc/plots.py from a run's folder and the model's tables (``python3 doc/plots.py build/signoff/lenif/spec --name RUN --model-name RUN``).
