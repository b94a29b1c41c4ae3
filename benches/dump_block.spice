lenif dump block, packet charge against dump length at 1 uA

.include spice/lenif_integrator.spice
.include spice/lenif_comp.spice

* dump length of the phase generator at each corner, told apart by vdd
.param dump_corner = {vdd < 1.7 ? 275.2n : (vdd > 1.9 ? 201.7n : 238.4n)}
.param dump_scale = 1
.param dump = {dump_corner * dump_scale}
.param gap = 18.7n
.param period = 500n
.param first = 1.6u

vsupply vdd 0 {vdd}
vsupply_ota vdd_ota 0 {vdd}
vground vss 0 0

* references through their source resistance
vref_source vref_ideal vss 0.65
rref vref_ideal vref 100
vpre_source vpre_ideal vss 0.15
rpre vpre_ideal vpre 100

* input source model at 1 uA, 1 us ramp
vset iset vss pwl(0 0 0.5u 0 1.5u 1u)
bin vss iin i = v(iset) * (1 + (0.65 - v(iin)) / 10)
cin iin vss 0.5p

xbias vdd vss vbn vbp vth lenif_bias
xintegrator vdd_ota vss vbn vbp vref iin vint lenif_integrator
xcomparator vdd vss vbn vbp vint vth fire lenif_comp
xpacket vss vref vpre iin ph1 ph1_b ph2 ph2_b lenif_packet

* wire loads of lenif_top
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_vth vth vss 15f
cwire_iin iin vss 15f
cwire_vint vint vss 15f
cwire_fire fire vss 10f
cwire_ph1 ph1 vss 15f
cwire_ph1_b ph1_b vss 15f
cwire_ph2 ph2 vss 15f
cwire_ph2_b ph2_b vss 15f

* phase generator input on fire
xloadn load fire vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
xloadp load fire vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1

* packet phases, 2 ns edges, widths between 50% points
vph1 ph1_drive vss pulse(0 {vdd} {first + 2 * gap + dump} 2n 2n {period - 2 * gap - dump - 2n} {period})
vph1_b ph1_b_drive vss pulse({vdd} 0 {first + 2 * gap + dump} 2n 2n {period - 2 * gap - dump - 2n} {period})
vph2 ph2_drive vss pulse(0 {vdd} {first + gap} 2n 2n {dump - 2n} {period})
vph2_b ph2_b_drive vss pulse({vdd} 0 {first + gap} 2n 2n {dump - 2n} {period})
rph1 ph1_drive ph1 1k
rph1_b ph1_b_drive ph1_b 1k
rph2 ph2_drive ph2 1k
rph2_b ph2_b_drive ph2_b 1k

* The fixed period leaves a charge imbalance at ss_cold and ff_hot, which
* moves vint by under 10 mV a packet.
.ic v(vint)=0.95 v(iin)=0.65 v(xpacket.cp)=0.15

.control
save iin vref ph2 xpacket.cp vsupply_ota#branch
let packets = 10
let measured = 3

* Charge is taken on the drawn 1.0 pF. The cap corner scales it, not its
* relative change with the dump.
let cp_drawn = 1p
let first = 1.6u
let period = 500n
let charge_short = 0

* corner dump, then 20% longer
* The runs are counted in a vector, because a foreach variable reads wrong
* after the reset that applies alterparam.
let run = 0
while run < 2
  if run = 0
    alterparam dump_scale = 1
  else
    alterparam dump_scale = 1.2
  end
  reset
  tran 0.5n 6.6u 0 1n
  let err = v(iin) - v(vref)
  let half = 0.5 * maximum(v(ph2))
  let charge_total = 0
  let dump_total = 0
  let overshoot_worst = -1
  let end_worst = 0
  let k = packets - measured
  while k < packets
    let edge = k + 1
    let t_rise = -1
    let t_fall = -1
    meas tran t_rise when v(ph2)=$&half rise=$&edge > /dev/null
    meas tran t_fall when v(ph2)=$&half fall=$&edge > /dev/null
    if t_rise < 0 or t_fall < t_rise
      echo "a dump edge measure failed"
      quit 1
    end

    let cp_start = -1
    let cp_end = -1
    let err_before = -1
    let err_end = -1
    let t_dip = -1
    let err_peak = -1
    meas tran cp_start find v(xpacket.cp) at=$&t_rise > /dev/null
    meas tran cp_end find v(xpacket.cp) at=$&t_fall > /dev/null
    meas tran err_before find err at=$&t_rise > /dev/null
    meas tran err_end find err at=$&t_fall > /dev/null
    meas tran t_dip min_at err from=$&t_rise to=$&t_fall > /dev/null
    meas tran err_peak max err from=$&t_dip to=$&t_fall > /dev/null
    if cp_start < 0 or cp_end < 0 or err_before = -1 or err_end = -1 or t_dip < 0 or err_peak = -1
      echo "a packet measure failed"
      quit 1
    end

    let charge = cp_drawn * (cp_end - cp_start)
    let charge_total = charge_total + charge
    let dump_total = dump_total + t_fall - t_rise
    if err_peak - err_before > overshoot_worst
      let overshoot_worst = err_peak - err_before
    end
    if abs(err_end - err_before) > abs(end_worst)
      let end_worst = err_end - err_before
    end
    let charge_fc = charge * 1e15
    if run = 0
      echo "charge_fc_$&edge = $&charge_fc"
    else
      echo "charge_long_fc_$&edge = $&charge_fc"
    end
    let k = k + 1
  end

  let charge_mean = charge_total / measured
  let overshoot_mv = overshoot_worst * 1e3
  let end_error_mv = end_worst * 1e3
  let dump_ns = dump_total / measured * 1e9
  if run = 0
    let charge_short = charge_mean
    echo "dump_ns = $&dump_ns"
    echo "overshoot_mv = $&overshoot_mv"
    echo "end_error_mv = $&end_error_mv"

    * OTA current just before the last packet, and over the last period
    let t_idle = t_rise - 5n
    let t_start = first + (packets - 1) * period
    let t_stop = t_start + period
    let idle = -1
    let mean = -1
    meas tran idle find vsupply_ota#branch at=$&t_idle > /dev/null
    meas tran mean avg vsupply_ota#branch from=$&t_start to=$&t_stop > /dev/null
    if idle = -1 or mean = -1
      echo "a supply measure failed"
      quit 1
    end
    let iq_ua = -idle * 1e6
    let ota_mean_ua = -mean * 1e6
    echo "iq_ua = $&iq_ua"
    echo "ota_mean_ua = $&ota_mean_ua"
  else
    let change = (charge_mean / charge_short - 1) * 100
    let change_size = abs(change)
    echo "dump_long_ns = $&dump_ns"
    echo "overshoot_long_mv = $&overshoot_mv"
    echo "end_error_long_mv = $&end_error_mv"
    echo "dump_charge_change_pct = $&change_size"
    echo "dump_charge_change_signed_pct = $&change"
  end
  let run = run + 1
end

rusage everything
quit 0
.endc

.end
