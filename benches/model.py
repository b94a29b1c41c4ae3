#!/usr/bin/env python3
import math
import os
import signal
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lenif import measure, model, ngspice, noise
from lenif.measure import MeasureError

BENCHES = Path(__file__).resolve().parent
SETTLE = 5e-6

# packets on requests, 2 us apart; the first after the operating point is left out
FIRST_REQUEST = 1e-6
REQUEST_SPACING = 2e-6
REQUESTS = 4
REQUEST_WIDTH = 100e-9
REQUEST_EDGE = 5e-9

# vint falls at the slope that 1 uA gives on Cint, through vth at every corner
SLOPE_CURRENT = 1e-6
CINT_DRAWN = 8.14e-12
RAMP_START = 0.5e-6
RAMP_SPAN = (1.1, 0.7)
HELD_REQUEST = 0.2e-6

# decision error rate for 1% steps at 256 counts, at both ends of the decision bench
DECISION_POINTS = {"10n": 10e-9, "1u": 1e-6}

# Gm and output conductance are read where the OTA is still flat
GM_FREQUENCY = 100.0


@dataclass(frozen=True)
class Loop:
    label: str
    current: float
    lock: float
    max_step: float

    @property
    def stop(self):
        """Lock, the settling time, then twenty periods at the ideal rate of 0.5 pC."""
        return self.start + SETTLE + 20 * 0.5e-12 / self.current

    @property
    def start(self):
        return 26e-6 if self.lock != self.current else 1.5e-6

    def points(self):
        if self.lock == self.current:
            return [(0.0, 0.0), (0.5e-6, 0.0), (1.5e-6, self.current)]
        return [(0.0, 0.0), (0.5e-6, 0.0), (1.5e-6, self.lock), (25e-6, self.lock), (26e-6, self.current)]


LOOP = Loop("100n", 100e-9, 100e-9, 100e-9)

# transistor points off the decades for the fine sweep, locked at 100 nA first
SPOTS = {
    "3n": Loop("3n", 3e-9, 100e-9, 1e-6),
    "30n": Loop("30n", 30e-9, 100e-9, 200e-9),
    "300n": Loop("300n", 300e-9, 300e-9, 50e-9),
}
SPOT_VARIABLE = "MODEL_SPOTS"


def pairs(points):
    return " ".join(f"{time:.9g} {value:.9g}" for time, value in points)


def request_points(vdd):
    points = [(0.0, 0.0)]
    for number in range(REQUESTS):
        start = FIRST_REQUEST + number * REQUEST_SPACING
        points += [(start, 0.0), (start + REQUEST_EDGE, vdd),
                   (start + REQUEST_WIDTH, vdd), (start + REQUEST_WIDTH + REQUEST_EDGE, 0.0)]
    return points


def request_times():
    return [FIRST_REQUEST + number * REQUEST_SPACING for number in range(REQUESTS)]


def fill(name, settings, **fields):
    return Template((BENCHES / f"{name}.sp").read_text()).substitute(ngspice.deck_fields(settings), **fields)


# ota: Gm, gain and leakage

def ota_figures(operating, small_signal):
    leakage = operating["leakage"]
    if leakage.size != 1:
        raise MeasureError(f"{leakage.size} leakage values where one operating point was run")
    frequency = small_signal["frequency"]
    if not frequency[0] <= GM_FREQUENCY <= frequency[-1]:
        raise MeasureError(f"the sweep from {frequency[0]:g} Hz to {frequency[-1]:g} Hz misses {GM_FREQUENCY:g} Hz")
    gm = float(np.interp(GM_FREQUENCY, frequency, small_signal["gm"]))
    output = float(np.interp(GM_FREQUENCY, frequency, small_signal["gout"]))
    if not gm > 0 or not output > 0:
        raise MeasureError(f"Gm {gm:g} S and output conductance {output:g} S must both be positive")
    return {"gm": gm, "gain": gm / output, "leakage": float(leakage[0])}


# timing: busy time on a held request, comparator delay on a falling vint

def timing_figures(table, vdd):
    time = table["time"]
    measure.check_scale(time)
    level = vdd / 2

    opens = measure.rising_edges(time, -table["ph1"], -level)
    opens = opens[opens > HELD_REQUEST]
    if len(opens) < 4:
        raise MeasureError(f"{len(opens)} precharge openings on the held request, at least 4 needed")
    busy = float(np.mean(np.diff(opens[1:])))

    trips = measure.rising_edges(time, table["trip"], level)
    crossings = measure.rising_edges(time, table["vth"] - table["vint"], 0.0)
    if len(trips) != 1 or len(crossings) != 1:
        raise MeasureError(f"{len(trips)} comparator trips and {len(crossings)} crossings of vth, one each expected")
    delay = float(trips[0] - crossings[0])
    if not delay > 0:
        raise MeasureError(f"the comparator tripped {-delay:.3g} s before vint crossed vth")
    return {"busy_time": busy, "comparator_delay": delay}


# packet: charge taken from the virtual ground in closed loop

def packet_figures(table, vdd):
    """Charge, capacitance and vint step of each packet but the first, averaged."""
    time = table["time"]
    measure.check_scale(time)
    level = vdd / 2
    rises = measure.rising_edges(time, table["ph2"], level)
    falls = measure.rising_edges(time, -table["ph2"], -level)

    charges, capacitances, steps, dumps = [], [], [], []
    for start in request_times()[1:]:
        first, last = start - 0.5e-6, start + 1.5e-6
        rise = rises[(rises > start) & (rises < last)]
        fall = falls[(falls > start) & (falls < last)]
        if len(rise) != 1 or len(fall) != 1 or not fall[0] > rise[0]:
            raise MeasureError(f"{len(rise)} dump starts and {len(fall)} ends after the request at {start:.3g} s")
        charge = measure.window_average(time, table["charge"], first, last) * (last - first)
        swing = float(np.interp(fall[0], time, table["cp"]) - np.interp(rise[0], time, table["cp"]))
        step = float(np.interp(start + 1.4e-6, time, table["vint"]) - np.interp(start - 0.1e-6, time, table["vint"]))
        if not charge > 0 or not swing > 0 or not step > 0:
            raise MeasureError(f"the packet at {start:.3g} s took {charge:.3g} C over {swing:.3g} V, vint moved {step:.3g} V")
        charges.append(charge)
        capacitances.append(charge / swing)
        steps.append(charge / step)
        dumps.append(float(fall[0] - rise[0]))
    return {
        "packet_charge": float(np.mean(charges)),
        "packet_capacitance": float(np.mean(capacitances)),
        "integrating_capacitance": float(np.mean(steps)),
        "dump": float(np.mean(dumps)),
        "charge_spread": float((max(charges) - min(charges)) / np.mean(charges)),
    }


# loop: the whole oscillator

def loop_rate(table, loop, vdd):
    time = table["time"]
    measure.check_scale(time)
    edges = measure.rising_edges(time, table["pulse"], vdd / 2)
    found = [plateau for plateau in measure.plateaus(time, table["iset"])
             if abs(plateau.current - loop.current) <= 1e-3 * loop.current]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} plateaus of iset at {loop.current:.3g} A")
    return measure.plateau_rate(edges, found[0], SETTLE)


def agreement_pct(model_rate, transistor_rate):
    if not transistor_rate > 0:
        raise MeasureError("the transistors gave no rate")
    return 100 * (model_rate / transistor_rate - 1)


# runs

def run_ota(settings, folder):
    text = fill("model_ota", settings, record_op="op.txt", record_ac="ac.txt")
    ngspice.run(folder, "ota", text)
    operating = measure.read_table(folder / "op.txt", ["leakage"])
    small_signal = measure.read_table(folder / "ac.txt", ["frequency", "gm", "gout"])
    return ota_figures(operating, small_signal)


def run_timing(settings, folder):
    high, low = RAMP_SPAN
    ramp_end = RAMP_START + (high - low) * CINT_DRAWN / SLOPE_CURRENT
    stop = HELD_REQUEST + 5 * 0.45e-6
    text = fill("model_timing", settings, record="timing.txt", ramp_high=f"{high:g}", ramp_low=f"{low:g}",
                ramp_end=f"{ramp_end:.9g}", step="0.5n", stop=f"{max(stop, ramp_end + 0.5e-6):.9g}", max_step="5n")
    ngspice.run(folder, "timing", text)
    table = measure.read_table(folder / "timing.txt", ["time", "ph1", "ph2", "vint", "vth", "trip", "vdd"])
    return timing_figures(table, settings["vdd"])


def run_packet(settings, folder):
    stop = request_times()[-1] + 1.5e-6
    text = fill("model_packet", settings, record="packet.txt", requests=pairs(request_points(settings["vdd"])),
                step="0.5n", stop=f"{stop:.9g}", max_step="10n")
    ngspice.run(folder, "packet", text)
    names = ["time", "charge", "xpacket.cp", "ph1", "ph2", "vint", "iin", "vref", "vdd"]
    table = measure.read_table(folder / "packet.txt", names)
    table["cp"] = table["xpacket.cp"]
    return packet_figures(table, settings["vdd"])


def run_loop(settings, folder, loop):
    text = fill("model_loop", settings, record=f"loop_{loop.label}.txt", current=pairs(loop.points()),
                current_label=loop.label, step="10n", stop=f"{loop.stop:.9g}", max_step=f"{loop.max_step:g}")
    ngspice.run(folder, f"loop_{loop.label}", text)
    table = measure.read_table(folder / f"loop_{loop.label}.txt", ["time", "iset", "pulse", "vdd"])
    return loop_rate(table, loop, settings["vdd"])


def spots_from_environment():
    text = os.environ.get(SPOT_VARIABLE, "").strip()
    if not text:
        return []
    labels = [label.strip() for label in text.split(",")]
    unknown = [label for label in labels if label not in SPOTS]
    if unknown:
        raise MeasureError(f"{SPOT_VARIABLE} names {', '.join(unknown)}; known points are {', '.join(SPOTS)}")
    return [SPOTS[label] for label in labels]


def report(parameters, packet, estimate, transistor, spot_rates):
    figures = model.printed(parameters)
    figures["dump_ns"] = packet["dump"] * 1e9
    figures["charge_spread_pct"] = packet["charge_spread"] * 100
    figures["dead_time_ns"] = model.dead_time(parameters) * 1e9

    # noise, an estimate from .noise at fixed operating points
    figures["comparator_noise_uv"] = estimate.comparator_v * 1e6
    figures["vint_at_trip_noise_uv"] = estimate.vint_at_trip_v * 1e6
    figures["dump_noise_uv"] = estimate.dump_v * 1e6
    figures["precharge_noise_uv"] = estimate.precharge_v * 1e6
    figures["res_high_po_noise_ratio"] = estimate.resistor_ratio
    for label, current in DECISION_POINTS.items():
        period = 1 / float(model.rate(current, parameters))
        figures[f"period_jitter_{label}_ppm"] = 1e6 * model.period_jitter(current, parameters) / period
    worst, _ = model.decision_error_pct(DECISION_POINTS.values(), parameters)
    figures["decision_error_pct"] = worst

    model_rate = float(model.rate(LOOP.current, parameters))
    signed = agreement_pct(model_rate, transistor.rate)
    figures["rate_100n_khz"] = transistor.rate / 1e3
    figures["model_rate_100n_khz"] = model_rate / 1e3
    figures["intervals_100n"] = transistor.intervals
    figures["agreement_signed_pct"] = signed
    figures["agreement_pct"] = abs(signed)
    for label, rate in spot_rates.items():
        expected = float(model.rate(SPOTS[label].current, parameters))
        figures[f"rate_{label}_khz"] = rate.rate / 1e3
        figures[f"model_rate_{label}_khz"] = expected / 1e3
        figures[f"agreement_{label}_signed_pct"] = agreement_pct(expected, rate.rate)

    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return figures


def stop_on_signal(number, frame):
    raise SystemExit(128 + number)


def main():
    signal.signal(signal.SIGTERM, stop_on_signal)
    root = Path.cwd()
    try:
        settings = ngspice.settings_from_environment(root)
        spots = spots_from_environment()
        folder = settings["folder"] / "model"
        found = {}
        found.update(run_ota(settings, folder))
        found.update(run_timing(settings, folder))
        packet = run_packet(settings, folder)
        found.update({name: packet[name] for name in ["packet_charge", "packet_capacitance", "integrating_capacitance"]})
        estimate = noise.estimate(dict(settings, folder=folder))
        parameters = model.Parameters(**found, trip_noise=estimate.trip_noise_v, packet_noise=estimate.packet_noise_c)
        model.check(parameters)
        transistor = run_loop(settings, folder, LOOP)
        spot_rates = {loop.label: run_loop(settings, folder, loop) for loop in spots}
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    try:
        figures = report(parameters, packet, estimate, transistor, spot_rates)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
