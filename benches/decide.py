#!/usr/bin/env python3
import math
import os
import re
import signal
import sys
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lenif import measure, ngspice
from lenif.measure import MeasureError

WINDOW = 500
RAMP = 1e-6
BITS = 16

# one window of each kind, in this order, and the input during each as a share of I;
# the reference decision is the first after reset and has no previous window
WINDOWS = ("ref", "up", "down")
SHARE = {"ref": 1.0, "up": 1.04, "down": 1.04 * 0.96}
EXPECTED_RISE = {"up": 1, "down": 0}

# a digital output read further than this share of vdd from its rail is garbled
RAIL_MARGIN = 0.1

TEMPLATE = Path(__file__).with_name("decide_half.sp")
RECORD = "record.txt"
SIGNALS = ["valid", "rise"] + [f"count{bit}" for bit in range(BITS)]

# d_cosim cannot take Icarus back when ngspice rejects a step, and says so; a
# reversal much shorter than a clk edge only moves an input edge by as much
REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim")
MAX_REVERSAL = 1e-9


@dataclass(frozen=True)
class Half:
    label: str
    current: float
    clock: float
    edge: float
    lock: float
    max_step: float


# reset is held until the loop has run a few packets from its .ic
HALVES = (
    Half("10n", 10e-9, 100e3, 20e-9, 200e-6, 1e-6),
    Half("1u", 1e-6, 10e6, 2e-9, 5e-6, 20e-9),
)

# DECIDE_STEP_SCALE scales every half's maximum step, to check the counts at a finer step
STEP_SCALE = "DECIDE_STEP_SCALE"


@dataclass(frozen=True)
class Schedule:
    """clk rises through vdd/2 at k periods, k = 1, 2 and on."""
    period: float
    hold: int

    @classmethod
    def of(cls, half):
        return cls(1 / half.clock, math.ceil(round(half.lock * half.clock, 6)))

    def edge(self, number):
        return number * self.period

    @property
    def release(self):
        return (self.hold + 0.5) * self.period

    def boundary(self, window):
        """Packets after this time and up to the next boundary fall in the window."""
        return self.edge(self.hold + window * WINDOW)

    def decision(self, window):
        """The clk edge that raises valid for the window."""
        return self.edge(self.hold + 2 + (window + 1) * WINDOW)

    @property
    def stop(self):
        return self.edge(self.hold + len(WINDOWS) * WINDOW + 4)


@dataclass(frozen=True)
class Decision:
    time: float
    count: int
    rise: int


@dataclass
class Result:
    counts: dict
    rises: dict
    reversals: tuple = ()

    @property
    def correct(self):
        return sum(self.rises[name] == bit for name, bit in EXPECTED_RISE.items())


def current_points(half, schedule):
    """Ramps centred on the window boundaries, so each window gets half of each ramp."""
    points = [(0.0, 0.0), (RAMP, half.current * SHARE[WINDOWS[0]])]
    for window in range(1, len(WINDOWS)):
        middle = schedule.boundary(window)
        points.append((middle - RAMP / 2, half.current * SHARE[WINDOWS[window - 1]]))
        points.append((middle + RAMP / 2, half.current * SHARE[WINDOWS[window]]))

    # a B source's pwl() extends its last segment past the last point, so end on a flat one
    points.append((schedule.stop + schedule.period, points[-1][1]))
    return points


def reset_points(half, schedule, vdd):
    fall = schedule.period / 4
    release = schedule.release
    return [
        (0.0, vdd), (fall, vdd), (fall + half.edge, 0.0),
        (release - half.edge / 2, 0.0), (release + half.edge / 2, vdd),
    ]


def pairs(points):
    return ", ".join(f"{time:.12g}, {value:.12g}" for time, value in points)


def deck(half, settings):
    schedule = Schedule.of(half)
    if not (RAMP < schedule.boundary(0) and schedule.boundary(1) - schedule.boundary(0) > 2 * RAMP):
        raise MeasureError(f"{half.label} half: the current ramps overlap each other")
    vdd = settings["vdd"]
    window_pins = ["vdd" if WINDOW >> bit & 1 else "vss" for bit in reversed(range(BITS))]
    fields = ngspice.deck_fields(settings) | {
        "label": half.label,
        "threshold": f"{vdd / 2:g}",
        "current": pairs(current_points(half, schedule)),
        "clock": f"{half.clock:g}",
        "reset": " ".join(f"{time:.12g} {value:g}" for time, value in reset_points(half, schedule, vdd)),
        "window_pins": " ".join(window_pins),
        "window_bits": " ".join(f"window{bit}_d" for bit in reversed(range(BITS))),
        "count_bits": " ".join(f"count{bit}_d" for bit in reversed(range(BITS))),
        "count_nodes": " ".join(f"count{bit}" for bit in reversed(range(BITS))),
        "vvp": settings["vvp"],
        "step": f"{settings['step_scale'] * half.max_step / 2:g}",
        "max_step": f"{settings['step_scale'] * half.max_step:g}",
        "stop": f"{schedule.stop:.12g}",
        "record": RECORD,
    }
    return Template(TEMPLATE.read_text()).substitute(fields)


def settings_from_environment(root):
    settings = ngspice.settings_from_environment(root)

    vvp = root / "build/cosim/lenif_counter.vvp"
    source = root / "rtl/lenif_counter.sv"
    if not vvp.is_file() or vvp.stat().st_mtime < source.stat().st_mtime:
        raise MeasureError(f"{vvp} is missing or older than {source}; run make build")

    try:
        step_scale = float(os.environ.get(STEP_SCALE, "1"))
    except ValueError:
        raise MeasureError(f"{STEP_SCALE} is not a number: {os.environ[STEP_SCALE]!r}")
    if not 0 < step_scale <= 1:
        raise MeasureError(f"{STEP_SCALE} must lie in (0, 1], not {step_scale:g}")

    settings.update(vvp=vvp, step_scale=step_scale)
    return settings


def log_errors(text):
    return [line for line in ngspice.log_errors(text) if not REVERSAL.search(line)]


def reversals(text):
    """Each time reversal of Icarus in seconds; one longer than MAX_REVERSAL fails."""
    found = [float(ahead) - float(behind) for ahead, behind in REVERSAL.findall(text)]
    for length in found:
        if not 0 <= length <= MAX_REVERSAL:
            raise MeasureError(f"Icarus ran {length:.3g} s ahead of ngspice, more than {MAX_REVERSAL:g} s")
    return found


def simulate(settings):
    """Run the halves one after the other; give each its record and Icarus reversals, or why it failed."""
    outcome = {}
    for half in HALVES:
        folder = settings["folder"] / f"decide_{half.label}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / RECORD).unlink(missing_ok=True)
        try:
            text = ngspice.run(folder, "decide", deck(half, settings), errors=log_errors)
        except MeasureError as error:
            outcome[half.label] = error
            continue
        try:
            outcome[half.label] = (folder / RECORD, reversals(text))
        except MeasureError as error:
            outcome[half.label] = MeasureError(f"{error}; see {folder / 'decide.log'}")
    return outcome


def level(value, vdd, name, time):
    if value < RAIL_MARGIN * vdd:
        return 0
    if value > (1 - RAIL_MARGIN) * vdd:
        return 1
    raise MeasureError(f"{name} reads {value:.4g} V at {time:.9g} s, neither low nor high")


def decisions(table, period, vdd):
    """Count and rise read half a clk period after each rising edge of valid."""
    time = table["time"]
    measure.check_scale(time)
    found = []
    for edge in measure.rising_edges(time, table["valid"], vdd / 2):
        at = edge + period / 2
        if at > time[-1]:
            raise MeasureError(f"the record ends inside the valid pulse at {edge:.9g} s")
        bits = {name: level(float(np.interp(at, time, table[name])), vdd, name, at) for name in SIGNALS}
        if not bits["valid"]:
            raise MeasureError(f"valid at {edge:.9g} s is shorter than half a clk period")
        count = sum(bits[f"count{bit}"] << bit for bit in range(BITS))
        found.append(Decision(float(edge), count, bits["rise"]))
    return found


def judge(found, schedule):
    """Match one decision to each window by its time, so a lost or extra window fails."""
    if len(found) != len(WINDOWS):
        raise MeasureError(f"{len(found)} decisions where {len(WINDOWS)} windows were run")
    for window, decision in enumerate(found):
        expected = schedule.decision(window)
        if abs(decision.time - expected) > schedule.period / 4:
            raise MeasureError(
                f"the {WINDOWS[window]} decision came at {decision.time:.9g} s, "
                f"not at {expected:.9g} s after a window of {WINDOW} clk periods")
    return Result(
        counts={name: decision.count for name, decision in zip(WINDOWS, found)},
        rises={name: decision.rise for name, decision in zip(WINDOWS, found)},
    )


def read_half(record, half, vdd):
    schedule = Schedule.of(half)
    table = measure.read_table(record, ["time", *SIGNALS])
    end = table["time"][-1]
    if end < schedule.stop * (1 - 1e-9):
        raise MeasureError(f"{record}: the record ends at {end:.9g} s, before {schedule.stop:.9g} s")
    return judge(decisions(table, schedule.period, vdd), schedule)


def report(results, stream):
    for label, result in results.items():
        for name in WINDOWS:
            print(f"counts_{label}_{name} = {result.counts[name]}", file=stream)
        for name in EXPECTED_RISE:
            print(f"rise_{label}_{name} = {result.rises[name]}", file=stream)
        print(f"reversals_{label} = {len(result.reversals)}", file=stream)
        print(f"longest_reversal_{label}_ps = {max(result.reversals, default=0) * 1e12:.3g}", file=stream)
    print(f"correct_bits = {sum(result.correct for result in results.values())}", file=stream)


def stop_on_signal(number, frame):
    raise SystemExit(128 + number)


def main():
    signal.signal(signal.SIGTERM, stop_on_signal)
    root = Path.cwd()
    try:
        settings = settings_from_environment(root)
        outcome = simulate(settings)
    except MeasureError as error:
        print(f"decide: {error}", file=sys.stderr)
        return 1

    results, failures = {}, []
    for half in HALVES:
        try:
            if isinstance(outcome[half.label], Exception):
                raise outcome[half.label]
            record, found = outcome[half.label]
            results[half.label] = read_half(record, half, settings["vdd"])
            results[half.label].reversals = tuple(found)
        except MeasureError as error:
            failures.append(f"{half.label} half: {error}")

    if failures:
        for message in failures:
            print(f"decide: {message}", file=sys.stderr)
        return 1
    report(results, sys.stdout)
    return 0


if __name__ == "__main__":
    sys.exit(main())
