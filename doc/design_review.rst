Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. Each finding below gives the failing case, its severity, the fix taken into the design, the test or run that covers it, and where that stands on the schematic. Figures name the bench that printed them, run by ``signoff run`` or ``signoff sim`` at the named corner.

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
     - Switched pfet copies of the cross mirrors boost the sourcing side during a dip, and ``vint`` carries 1 pF of MIM
     - function bench, ``vg_1u_mv``; ota_block, ``dip_mv`` and ``gm_eff_ratio``
     - +1.24, +0.18 and +3.17 mV at tt, ss_cold and ff_hot; the linearity bench is not built yet
   * - R2
     - A late comparator release lets the level-triggered generator fire again at once, so packets pair and a short rate window reads 12% to 20% off
     - Fatal
     - Precharge hold-off before the request is sampled again, hysteresis of 5 mV to 6 mV, rates over at least eight whole intervals
     - function bench, ``interval_ratio_*`` and ``trips_*`` against ``packets_*``
     - Interval ratio 0.995 or more and trips equal to packets at every corner at 1 uA; the 1.04 uA crossing run is not done yet
   * - R3
     - Cint and Cp give no DC path, so the operating point puts ``vint`` at a rail and an AC analysis means nothing
     - Fatal
     - The loop-gain bench closes the loop at DC through a 1 GH inductor; transients start from ``.ic`` and measure after lock
     - function bench, ``lock_us_*``; ota bench
     - Transients lock within 19 us; the ota bench is not built yet
   * - R4
     - A bias stuck near zero passes a settling measure that starts at the end of the ramp
     - Serious
     - Settling time is the last time outside 1%, and 1000 us below 40% of nominal
     - startup bench and the planted start-up fault
     - Not built yet
   * - R5
     - A one-off trip shift after a supply step moves the next packet and misreads a short window
     - Serious
     - The window after the step starts four periods later, and both windows span eight intervals
     - supply bench
     - Not built yet
   * - R6
     - The decision bench needs about 600 packets a corner
     - Serious
     - Two single-thread halves at once, timed from the function bench's cost per packet
     - README CPU table
     - The function bench costs about 1.2 s a packet at tt; the decision bench is not built yet
   * - R7
     - The OTA current that buys Gm leaves no margin in the 12 uA supply row
     - Serious
     - Bias cut to two 0.2 uA branches, OTA quiescent current near 7.3 uA
     - function bench, ``idd_ua``
     - 11.53 uA at tt, met
   * - R8
     - Phase margin measured with Cp on the virtual ground only misses the state between packets
     - Minor
     - The loop-gain bench prints ``pm_deg`` with Cp on and off
     - ota bench
     - Not built yet; ota_block estimates 57.9 and 68.5 degrees at tt
   * - R9
     - A worst figure taken as the signed maximum hides a large negative error
     - Minor
     - Worst figures are taken by magnitude and keep their sign
     - tests of lenif.measure
     - Tested
   * - R10
     - A negative error passes an upper-limit row
     - Fatal
     - Upper-limit rows read magnitudes, and signed values print under their own names
     - tests of lenif.post
     - Tested
   * - R11
     - A start-up that relies on a fast supply edge settles on the 10 us ramp only
     - Serious
     - ``startup.settle_us`` is the larger of the two ramps, and is missing when either is
     - startup bench
     - Not built yet; a side run of the bias netlist with plain ngspice at the tt, ss and ff process corners reached its final current within 20 us of both ramps
   * - R12
     - A comparator fast enough for 80 ns needs 1.84 uA
     - Serious
     - The release only has to end before the hold-off, so about 150 ns at 1.0 uA serves
     - comp_block, ``release_delay_ns``; phase_block, ``release_room_ns``
     - 165 ns at 0.96 uA at tt; release ends 96, 192 and 6 ns before the hold-off at tt, ss_cold and ff_hot
   * - R13
     - A boost through the NMOS input pair collapses its tail at ss_cold
     - Serious
     - The boost acts on the cross mirrors only
     - ota_block, ``tail_v``
     - 0.108 V at ss_cold during the dip
   * - R14
     - Mismatch, linearity and decision runs exceed 240 CPU minutes
     - Serious
     - Each plateau may run as its own transient, and the README keeps a CPU table
     - README CPU table
     - Open until those benches exist
   * - R15
     - Timer floors at ff_hot stretch the busy time at ss_cold
     - Moderate
     - The 100 ns hold-off floor applies at ss_cold only
     - phase_block, ``holdoff_ns`` and ``busy_ns``
     - Hold-off 139.8 ns and busy time 436.9 ns at ss_cold, met
   * - R16
     - A hold-off as long as the ff_hot release stretches the ss_cold busy time past budget
     - Serious
     - The release rule is the one floor, and the hold-off is timed like the dump
     - phase_block, ``release_room_ns`` and ``busy_ns``
     - Met at the three corners, with 6 ns to spare at ff_hot
   * - R17
     - An R C timer at 2 MHz draws about 1.7 uA
     - Serious
     - A bias finger charges a MIM ramp against a drop across a resistor matched to the bias resistor, so the time scales as R C
     - phase_block, ``idd_2mhz_ua`` and ``dump_ns``
     - 1.13 uA for the whole generator at tt; dump 194.5, 248.6 and 147.2 ns at tt, ss_cold and ff_hot
   * - R18
     - Hysteresis above 6 mV leaves too little overdrive to release at 1.04 uA at ss_cold
     - Moderate
     - Hysteresis of 5 mV to 6 mV, release stated at 5 mV of overdrive
     - comp_block, ``hysteresis_mv``
     - 5.50, 5.70 and 5.45 mV at tt, ss_cold and ff_hot on nominal devices; twelve mismatch samples of comp_block in side runs spread from 0.14 mV to 11.3 mV, open
   * - R19
     - The rate saturates near 1.3 uA at ss_cold, not 1.6 uA
     - Minor
     - Saturation is stated as Q over the busy time
     - linearity or range bench at 1.04 uA at ss_cold
     - Not built yet
