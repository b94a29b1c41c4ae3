import math
import os
import sys
from pathlib import Path

import numpy as np

from lenif import measure
from lenif.measure import MeasureError

SETPOINTS = {"300p": 300e-12, "1n": 1e-9, "10n": 10e-9, "100n": 100e-9, "1u": 1e-6}
SETPOINT_MATCH = 0.01
VINT_RANGE = (0.5, 1.2)

# after a step to 1 uA the intervals still lengthen by about 0.3% over 5 us, inside
# the lock tolerance, so rate windows start no earlier than this into a plateau
SETTLE = 5e-6


class Figures:
    def __init__(self, stream):
        self.stream = stream
        self.failures = []

    def put(self, name, value):
        if isinstance(value, int):
            text = str(value)
        else:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
            text = f"{value:.6g}"
        print(f"{name} = {text}", file=self.stream)

    def fail(self, message):
        self.failures.append(message)


def transient(folder, stem, names):
    table = measure.read_table(folder / f"{stem}.txt", names)
    measure.check_scale(table["time"])
    return table


def find_plateau(found, label):
    target = SETPOINTS[label]
    matches = [plateau for plateau in found if abs(plateau.current - target) <= SETPOINT_MATCH * target]
    if len(matches) != 1:
        seen = ", ".join(f"{plateau.current:.3g}" for plateau in found) or "none"
        raise MeasureError(f"{len(matches)} plateaus of iset at {target:.3g} A (plateaus found: {seen})")
    return matches[0]


def trips(fire_edges, pulse_edges, rate):
    """Trips whose nearest packet lies in the rate window, and how many of them are a
    second rising crossing of fire for a packet that already has one.

    A slow comparator edge can cross vdd/2 after the pulse that it started, so trips
    are matched to packets by time rather than counted between the pulse edges."""
    matched = []
    for edge in fire_edges:
        nearest = int(np.argmin(np.abs(pulse_edges - edge)))
        if rate.first <= pulse_edges[nearest] < rate.last:
            matched.append(nearest)
    return len(matched), len(matched) - len(set(matched))


def rate_plateaus(table, labels, figures):
    time = table["time"]
    level = table["vdd"] / 2
    pulse_edges = measure.rising_edges(time, table["pulse"], level)
    fire_edges = measure.rising_edges(time, table["fire"], level)
    found = measure.plateaus(time, table["iset"])

    rates, unpaired, extra = {}, {}, {}
    for label in labels:
        plateau = find_plateau(found, label)
        rate = measure.plateau_rate(pulse_edges, plateau, SETTLE)
        tripped, crossings = trips(fire_edges, pulse_edges, rate)
        packets = measure.count_between(pulse_edges, rate.first, rate.last)
        figures.put(f"rate_{label}_khz", rate.rate / 1e3)
        figures.put(f"lock_us_{label}", rate.lock_time * 1e6)
        figures.put(f"interval_ratio_{label}", rate.interval_ratio)
        figures.put(f"trips_{label}", tripped)
        figures.put(f"packets_{label}", packets)
        figures.put(f"extra_crossings_{label}", crossings)
        rates[label] = rate
        unpaired[label] = abs(tripped - packets)
        extra[label] = crossings
    return rates, unpaired, extra


def virtual_ground_mv(table, rate):
    error = table["iin"] - table["vref"]
    return 1e3 * measure.window_average(table["time"], error, rate.first, rate.last)


def fit_figures(rates, figures):
    labels = list(rates)
    line = measure.relative_fit(
        [SETPOINTS[label] for label in labels], [rates[label].rate for label in labels])
    for label, residual in zip(labels, line.residuals):
        figures.put(f"residual_{label}_pct", float(residual))
    figures.put("gain_khz_per_na", line.slope * 1e-12)
    figures.put("intercept_khz", line.intercept / 1e3)
    return dict(zip(labels, line.residuals))


def function(folder, figures):
    names = ["time", "iset", "pulse", "fire", "iin", "vref", "idd", "vdd"]
    table = transient(folder, "function", names)
    rates, _, _ = rate_plateaus(table, ["100n", "1u"], figures)
    figures.put("rate_ratio", rates["1u"].rate / rates["100n"].rate)
    supply = measure.window_average(table["time"], table["idd"], rates["1u"].first, rates["1u"].last)
    figures.put("idd_ua", supply * 1e6)
    for label in ["100n", "1u"]:
        figures.put(f"vg_{label}_mv", virtual_ground_mv(table, rates[label]))


def decade_points(folder, stem, labels, names, figures):
    """Each point is its own transient, in STEM_LABEL.txt, with one plateau at LABEL."""
    tables, rates, unpaired, extra = {}, {}, {}, {}
    for label in labels:
        table = transient(folder, f"{stem}_{label}", names)
        found, counts, crossings = rate_plateaus(table, [label], figures)
        rates.update(found)
        unpaired.update(counts)
        extra.update(crossings)
        tables[label] = table
    return tables, rates, unpaired, extra


def dip_figures(table, rate, figures):
    edges = measure.rising_edges(table["time"], table["pulse"], table["vdd"] / 2)
    window = edges[(edges >= rate.first) & (edges <= rate.last)]
    dip = measure.packet_dip(table["time"], table["iin"] - table["vref"], window)
    figures.put("dip_min_mv", dip.minimum * 1e3)
    figures.put("dip_return_ns", dip.recovery * 1e9)


def pairing_figures(rates, unpaired, extra, figures):
    figures.put("interval_ratio_pct", 100 * min(rate.interval_ratio for rate in rates.values()))
    figures.put("unpaired_trips", sum(unpaired.values()))
    figures.put("fire_extra_crossings", sum(extra.values()))


def linearity(folder, figures):
    names = ["time", "iset", "pulse", "fire", "iin", "vref", "vdd", "idd"]
    tables, rates, unpaired, extra = decade_points(
        folder, "linearity", ["1n", "10n", "100n", "1u"], names, figures)
    residuals = fit_figures(rates, figures)
    error = measure.worst(list(residuals.values()))
    figures.put("error_pct", abs(error))
    figures.put("error_signed_pct", error)
    pairing_figures(rates, unpaired, extra, figures)

    grounds = {label: virtual_ground_mv(tables[label], rate) for label, rate in rates.items()}
    for label, ground in grounds.items():
        figures.put(f"vg_{label}_mv", ground)
    ground = measure.worst(list(grounds.values()))
    figures.put("vg_error_mv", abs(ground))
    figures.put("vg_error_signed_mv", ground)
    dip_figures(tables["1u"], rates["1u"], figures)

    # supply current over the rate window of each point, for the datasheet
    for label, rate in rates.items():
        supply = measure.window_average(tables[label]["time"], tables[label]["idd"], rate.first, rate.last)
        figures.put(f"idd_{label}_ua", supply * 1e6)


def range_(folder, figures):
    names = ["time", "iset", "pulse", "fire", "vdd"]
    _, rates, _, _ = decade_points(folder, "range", ["300p", "1n", "10n", "100n", "1u"], names, figures)
    residuals = fit_figures(rates, figures)
    figures.put("error_pct", abs(float(residuals["300p"])))
    figures.put("error_signed_pct", float(residuals["300p"]))


def supply(folder, figures):
    table = transient(folder, "supply", ["time", "iset", "pulse", "vdd", "step", "ph1"])
    time = table["time"]
    edges = measure.rising_edges(time, table["pulse"], table["vdd"] / 2)
    openings = measure.rising_edges(time, table["vdd"] - table["ph1"], table["vdd"] / 2)
    step = measure.supply_step(time, table["step"], edges)

    # both rate windows must sit on one steady input
    steady = [
        plateau for plateau in measure.plateaus(time, table["iset"])
        if plateau.start <= step.window_start and step.window_end <= plateau.end
    ]
    if not steady:
        raise MeasureError("iset is not constant across the rate windows around the supply step")

    figures.put("rate_before_khz", step.rate_before / 1e3)
    figures.put("rate_after_khz", step.rate_after / 1e3)
    figures.put("rate_change_pct", abs(step.change_pct))
    figures.put("rate_change_signed_pct", step.change_pct)
    figures.put("ph1_extra_openings", measure.extra_openings(openings, edges))


def startup(folder, figures):
    settled = {}
    for ramp in ["fast", "slow"]:
        try:
            table = transient(folder, f"startup_{ramp}", ["time", "vdd", "ibias"])
            result = measure.settling(table["time"], table["vdd"], table["ibias"])
        except MeasureError as error:
            figures.fail(str(error))
            continue
        figures.put(f"settle_{ramp}_us", result.settle * 1e6)
        figures.put(f"final_{ramp}_na", result.final * 1e9)
        settled[ramp] = result.settle
    if len(settled) == 2:
        figures.put("settle_us", max(settled.values()) * 1e6)


def ota(folder, figures):
    point = measure.read_table(folder / "ota_op.txt", ["vint_on", "vint_off"])
    if len(point["vint_on"]) != 1:
        raise MeasureError(f"ota_op.txt holds {len(point['vint_on'])} rows, one expected")
    vint = {state: float(point[f"vint_{state}"][0]) for state in ["on", "off"]}
    for state in ["on", "off"]:
        figures.put(f"vint_{state}_v", vint[state])

    low, high = VINT_RANGE
    for state in ["on", "off"]:
        if not low <= vint[state] <= high:
            figures.fail(
                f"vint_{state} = {vint[state]:.4g} V lies outside {low} V to {high} V, "
                "so its phase margin is not printed")
            continue
        try:
            table = measure.read_table(folder / f"ota_{state}.txt", ["frequency", "tvr", "tvi", "tir", "tii"])
            result = measure.phase_margin(
                table["frequency"],
                table["tvr"] + 1j * table["tvi"],
                table["tir"] + 1j * table["tii"],
            )
        except MeasureError as error:
            figures.fail(f"ota_{state}: {error}")
            continue
        figures.put(f"pm_{state}_deg", result.margin_deg)
        figures.put("pm_deg", result.margin_deg)
        figures.put(f"ugf_{state}_mhz", result.crossover / 1e6)


BENCHES = {
    "function": function,
    "linearity": linearity,
    "range": range_,
    "supply": supply,
    "startup": startup,
    "ota": ota,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m lenif.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{bench}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    figures = Figures(sys.stdout)
    try:
        BENCHES[bench](Path(folder), figures)
    except MeasureError as error:
        figures.fail(str(error))
    sys.stdout.flush()
    for message in figures.failures:
        print(f"{bench}: {message}", file=sys.stderr)
    return 1 if figures.failures else 0


if __name__ == "__main__":
    sys.exit(main())
